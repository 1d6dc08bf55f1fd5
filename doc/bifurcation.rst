Bifurcation over the fold code
==============================

Each DC map of the extracted loop core at a fold code is iterated 1000000 times with the map bench's kT/C hold noise (an estimate), from runs of the map bench made by ``make bifurcation``. The exponent is the mean of ln abs(f') after 1000 discarded iterations, and the ones fraction counts x above vbrk. The plot shows the last 300 points of each orbit.

.. image:: bifurcation.png

====  ===========  =======  ================  ============  ===============  ===========
code  tt exponent  tt ones  ss_cold exponent  ss_cold ones  ff_hot exponent  ff_hot ones
====  ===========  =======  ================  ============  ===============  ===========
0     0.341        0.650    0.331             0.642         0.172            0.612
1     0.333        0.618    0.326             0.656         0.214            0.620
2     0.349        0.631    0.353             0.655         0.023            0.652
3     0.341        0.616    0.370             0.660         0.039            0.662
4     0.332        0.628    0.355             0.659         0.269            0.642
5     0.344        0.635    0.346             0.674         0.269            0.642
6     0.369        0.645    0.361             0.644         0.281            0.652
7     0.376        0.646    0.341             0.661         0.283            0.653
8     0.403        0.654    0.334             0.656         0.333            0.678
9     0.403        0.654    0.331             0.657         0.333            0.677
10    0.403        0.653    0.369             0.667         0.333            0.676
11    0.403        0.654    0.360             0.657         0.333            0.676
12    0.284        0.620    0.377             0.646         0.333            0.674
13    0.278        0.620    0.366             0.663         0.333            0.675
14    0.047        0.639    -0.180            0.714         0.333            0.675
15    0.047        0.638    0.349             0.629         0.333            0.675
====  ===========  =======  ================  ============  ===============  ===========
