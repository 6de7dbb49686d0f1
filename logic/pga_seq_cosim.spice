* build/pga_seq.spice is made from this file by the Makefile, which fills in @ROOT@ and @PDK_ROOT@
.include @PDK_ROOT@/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.subckt pga_seq clk pd fast dvdd vss

* in_low equals in_high so that an input edge never passes through x, which Verilog reads as a second posedge
.model seq_in adc_bridge(in_low={0.5*vdig} in_high={0.5*vdig} rise_delay=10p fall_delay=10p)
.model seq_out dac_bridge(out_low=0 out_high={vdig} t_rise=50p t_fall=50p)
.model seq_rtl d_cosim simulation="ivlng" sim_args=["@ROOT@/build/pga_seq.vvp"]

abridge_in [clk pd] [clk_d pd_d] seq_in
artl [clk_d pd_d] [fast_d] seq_rtl
abridge_out [fast_d] [fast_a] seq_out

* kit output buffer, so that fast leaves the sequencer with a real edge and dvdd load
xdrive fast fast_a dvdd vss sg13g2_buf_1

.ends
