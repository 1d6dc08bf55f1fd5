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

The first sizing met the span and tracking rows at tt, but the 60-iteration loop settled into a period-3 cycle (x near 1.70, 0.28 and 1.11 V). The top of the map is rounded over about 0.2 V, because the follower branch hands its current to M1 gradually. The orbit of the peak returned to the rounded top after three steps, where the slope is near zero, so the cycle was stable. The Lyapunov exponent of the DC map at tt was -0.2. The map is now sized by the Lyapunov exponent of its DC sweep at tt, ss_cold and ff_hot, with M3's current also moved by 12 percent either way, and the loop bench checks the result on transistors.
