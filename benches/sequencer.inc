* sequencer under d_cosim, driving the core-level control nets

* defaults, which a bench overrides after including this file because the last
* .param of a name wins
.param seq_release=1.0u
.param seq_rate=0

.subckt megrim_seq_drive vcore vss rst_n en rate bit_c phi1_c clr_c phi2_c strobe_c bias_c bit bit_valid

* clock and bench controls
* the clock edges sit half a period away from round times, so that a release
* time on a round microsecond never meets a clock edge
vclock clk_source vss pulse(0 {vcore} 62.5n 1n 1n 61.5n 125n)
rclock clk_source clk 1k
vreset rst_n_source vss pwl(0 0 {seq_release} 0 {seq_release+1n} {vcore})
rreset rst_n_source rst_n 1k
venable en_source vss pwl(0 0 1n {vcore})
renable en_source en 1k
vrate rate_source vss pwl(0 {seq_rate*vcore})
rrate rate_source rate 1k

* logic
abridge_in [clk rst_n en rate bit_c] [clk_dig rst_n_dig en_dig rate_dig bit_c_dig] seq_to_logic
asequencer [clk_dig rst_n_dig en_dig rate_dig bit_c_dig]
+ [phi1_dig clr_dig phi2_dig strobe_dig bias_dig bit_dig bit_valid_dig] seq_cosim
abridge_out [phi1_dig clr_dig phi2_dig strobe_dig bias_dig bit_dig bit_valid_dig]
+ [phi1_pre clr_pre phi2_pre strobe_pre bias_pre bit_pre bit_valid_pre] seq_to_core

.model seq_to_logic adc_bridge in_low={vcore/2} in_high={vcore/2}
.model seq_to_core dac_bridge out_low=0 out_high={vcore} out_undef={vcore/2}
* the including deck defines the co-simulation seq_cosim: benches/sequencer_cosim.inc for the deck
* benches, and the loop command's own line for the loop decks

* output buffers
xbuffer_phi1 phi1_c phi1_pre vcore vss sg13g2_buf_2
xbuffer_clr clr_c clr_pre vcore vss sg13g2_buf_2
xbuffer_phi2 phi2_c phi2_pre vcore vss sg13g2_buf_2
xbuffer_strobe strobe_c strobe_pre vcore vss sg13g2_buf_2
xbuffer_bias bias_c bias_pre vcore vss sg13g2_buf_2
xbuffer_bit bit bit_pre vcore vss sg13g2_buf_2
xbuffer_bit_valid bit_valid bit_valid_pre vcore vss sg13g2_buf_2
.ends

xsequencer vcore vss rst_n en rate bit_c phi1_c clr_c phi2_c strobe_c bias_c bit bit_valid megrim_seq_drive
