Design notes
============

Failures met while building the first cut, each with its cause and the fix that the design carries now.

Comparator held its decision
----------------------------

The first strongarm drove a NAND latch straight from its two output nodes. The latch loaded the two nodes unequally, depending on the bit it held, and q did not flip over a staircase of plus and minus 17 mV. Each output now drives a minimum inverter, and the inverters set a NOR latch, so both nodes see the same load in every state.

Open-loop sweep lost the sequencer
----------------------------------

The loop decks first swept the open-loop copy with a .dc analysis beside the transient. The co-simulated sequencer starts its Icarus process in the first analysis and cannot be started again, so the second analysis ran with every sequencer output at 0 and ngspice warned of mismatched co-simulator ports. The copy is now driven by a staircase of 5 mV steps, 125 ns each, during the transient itself, and the measurement takes f at the end of each step.

Control nets at mid-rail
------------------------

The sequencer's include ties its buffers to the net vss, while the loop decks used node 0 as ground. The buffers floated and every control net sat near 0.7 V. The loop include now ties vss to 0 with a 0 V source.

Gate charge on the holds
------------------------

With the map and the buffer powered only in their own phases, C2 moved by up to 16 mV between the end of phase 1 and the end of the next phase 2, because the follower's gate charge changes as the buffer turns on and off. The window now keeps the map, the buffer and the fold bias on from phase 2 through phase 1. Each floating node is written and read with the same devices in the same state, so their gate charge cancels.

Period-3 cycle at typical
-------------------------

The first sizing met the span and tracking rows at tt, but the 60-iteration loop (signoff sim signoff/megrim.toml loop_fast --corner tt) settled into a period-3 cycle (x near 1.70, 0.28 and 1.11 V). The top of the map is rounded over about 0.2 V, because the follower branch hands its current to M1 gradually. The orbit of the peak returned to the rounded top after three steps, where the slope is near zero, so the cycle was stable. The Lyapunov exponent of that run's open-loop sweep at tt, computed by the throwaway sizing script described below, was -0.2. The map was then sized by the Lyapunov exponent of its DC sweep at tt, ss_cold and ff_hot, with M3's current also moved by 12 percent either way, together with the span and the window current. That search ran as a throwaway script outside the project, on copies of the map and buffer netlists. The model part will compute the exponent in the project itself. A 5.9 uA bleed on the node between Md and M2 keeps the diode conducting while M2 cuts off, which narrows the rounding that the diode adds. The loop benches check the result on transistors (chaos_typical and fast_period are met at every corner in the CI run).

Replica late at the strobe
--------------------------

The break replica's 0.5 uA bleed hangs on vbn, which the reference holds up at all times, so vbrk drained to about 0 V between windows and had to recharge its 0.2 pF in the 125 ns before the strobe. The slicer bench found vbrk 9 mV (tt) to 29 mV (ss_cold) short of its DC value at the strobe, and the trip point followed it. The bleed now passes through a switch that the bias enable opens between windows, so vbrk holds on its capacitor. At tt vbrk is now 4 mV short at the strobe (run: signoff sim signoff/megrim.toml slicer --corner tt).

Kick on vbn
-----------

vbn sits behind a 21 kOhm filter and feeds the fold_bias legs, the buffer's sink and the map's bleed. Each enable edge kicked it, and it took 25 to 30 ns to recover, which moved the map's current during phase 1. With vbn held ideal in a hand run the settling error of the map fell from about 2 to 4 mV to under 0.2 mV. vbn now has 1 pF of cap_cmim, about ten times the gates that switch on it.

Power at 50 kS/s
----------------

With a 12 uA buffer sink and 22 uA in M3 the 50 kS/s loop drew 5.02 uW at tt, just over the limit (run: signoff sim signoff/megrim.toml loop_slow --corner tt). Almost all of it is spent in the 375 ns window, and the idle power between windows is under 1 nW. The map was sized again with the window current as a third goal beside the span and the Lyapunov exponent, which brought M3 to 16 uA and the sink to 4.6 uA. The same run then gave 4.38 uW.
