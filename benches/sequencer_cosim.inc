* the sequencer's co-simulation for the deck benches
* signoff replaces $ROOT by the project root. ngspice lowercases the path, so a
* hand run needs a link named $root in its run folder
.model seq_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/megrim_seq_cosim.vvp"]
