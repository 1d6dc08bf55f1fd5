Bifurcation over the fold code
==============================

Each DC map of the extracted loop core at a fold code is iterated 1000000 times with the map bench's kT/C hold noise (an estimate), from runs of the map bench made by ``make bifurcation``. The exponent is the mean of ln abs(f') after 1000 discarded iterations, and the ones fraction counts x above vbrk. The plot shows the last 300 points of each orbit.

.. image:: bifurcation.png

====  ===========  =======  ================  ============  ===============  ===========
code  tt exponent  tt ones  ss_cold exponent  ss_cold ones  ff_hot exponent  ff_hot ones
====  ===========  =======  ================  ============  ===============  ===========
0     0.341        0.650    0.331             0.642         0.172            0.612
1     0.333        0.618    0.326             0.656         0.214            0.620
2     0.348        0.630    0.353             0.655         0.219            0.621
3     0.343        0.617    0.378             0.659         0.013            0.662
4     0.337        0.615    0.354             0.660         0.215            0.658
5     0.342        0.633    0.384             0.666         0.256            0.661
6     0.366        0.640    0.364             0.644         0.267            0.659
7     0.367        0.643    0.334             0.656         0.279            0.650
8     0.386        0.648    0.306             0.651         0.290            0.661
9     0.396        0.650    0.332             0.658         0.329            0.681
10    0.401        0.652    0.347             0.664         0.328            0.673
11    0.404        0.654    0.365             0.648         0.336            0.684
12    0.400        0.652    0.368             0.650         0.322            0.692
13    0.397        0.653    0.381             0.647         0.335            0.687
14    0.371        0.632    0.371             0.658         0.332            0.675
15    0.325        0.622    0.320             0.644         0.334            0.675
====  ===========  =======  ================  ============  ===============  ===========
