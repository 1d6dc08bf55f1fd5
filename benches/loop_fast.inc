* megrim-fold loop at 1 MS/s, 60 iterations from reset release: the rate's part of the loop deck
* The loop command in signoff/megrim.toml takes --start from this release time.
.param seq_release=2u seq_rate=0

* power over iterations 11 to 60, the record to 64 us and the supplies read at 63 us
.csparam power_from=12u
.csparam power_to=62u
.csparam record_stop=64u
.csparam level_time=63u
