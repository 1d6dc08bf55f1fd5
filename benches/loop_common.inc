* cells
.include cells/level_shifter.spice
.include cells/tgate.spice
.include cells/map_cell.spice
.include cells/fold_buffer.spice
.include cells/fold_core.spice
.include cells/fold_bias.spice
.include cells/break_replica.spice
.include cells/strongarm.spice
.include cells/bit_out.spice

* the sequencer's co-simulation, and the loop around megrim_fold
.include benches/sequencer_cosim.inc
.include benches/loop_circuit.inc
