* megrim-fold loop at 50 kS/s, 8 iterations from reset release: the rate's part of the loop deck
* The loop command in signoff/megrim.toml takes --start from this release time.
.param seq_release=2u seq_rate=1

* power over iterations 2 to 8, seven whole periods from 22 us; the record to 163 us and the
* supplies read at 162 us
.csparam power_from=22u
.csparam power_to=162u
.csparam record_stop=163u
.csparam level_time=162u
