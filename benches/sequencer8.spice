* phr_seq for eight channels in icarus between the bench's logic inputs and the channel's enables

* the bench drives clk, rst_n, wake, cal, scan and ch_in0 to ch_in2 from 0 to vdd; clk may stop
* after en is low, or once the wake's last ready is high with wake held high to the end
ainputs [clk rst_n wake cal scan ch_in0 ch_in1 ch_in2]
+ [clk_d rst_n_d wake_d cal_d scan_d ch_in0_d ch_in1_d ch_in2_d] seq8_input
.model seq8_input adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p

* d_cosim fills each vector from its top bit down, so both lists run from the top bit to bit 0:
* seq_in is ch_in[2:0] scan cal wake rst_n clk, seq_out is cal_ok[7:0] ch[2:0] ready sel[2:0]
* rst[7:0] enp[7:0] en
aseq8 [ch_in2_d ch_in1_d ch_in0_d scan_d cal_d wake_d rst_n_d clk_d]
+ [cal_ok7_d cal_ok6_d cal_ok5_d cal_ok4_d cal_ok3_d cal_ok2_d cal_ok1_d cal_ok0_d
+ ch2_d ch1_d ch0_d ready_d sel2_d sel1_d sel0_d rst7_d
+ rst6_d rst5_d rst4_d rst3_d rst2_d rst1_d rst0_d enp7_d
+ enp6_d enp5_d enp4_d enp3_d enp2_d enp1_d enp0_d en_d] seq8
.model seq8 d_cosim simulation="ivlng" sim_args=["phr_seq8_cosim.vvp"] delay=1n

aoutputs [en_d enp0_d enp1_d enp2_d enp3_d enp4_d enp5_d enp6_d enp7_d
+ rst0_d rst1_d rst2_d rst3_d rst4_d rst5_d rst6_d rst7_d sel0_d sel1_d sel2_d
+ ready_d ch0_d ch1_d ch2_d cal_ok0_d cal_ok1_d cal_ok2_d cal_ok3_d cal_ok4_d cal_ok5_d cal_ok6_d cal_ok7_d]
+ [seq_en seq_enp0 seq_enp1 seq_enp2 seq_enp3 seq_enp4 seq_enp5 seq_enp6 seq_enp7
+ seq_rst0 seq_rst1 seq_rst2 seq_rst3 seq_rst4 seq_rst5 seq_rst6 seq_rst7 seq_sel0 seq_sel1 seq_sel2
+ ready ch0 ch1 ch2 cal_ok0 cal_ok1 cal_ok2 cal_ok3 cal_ok4 cal_ok5 cal_ok6 cal_ok7] seq8_output
.model seq8_output dac_bridge out_low=0 out_high=1 t_rise=2n t_fall=2n

* output drivers swing from vss to vdd, into the fixture's drive resistance
ben en_drive 0 v = v(vdd) * v(seq_en)
benp0 enp_drive0 0 v = v(vdd) * v(seq_enp0)
benp1 enp_drive1 0 v = v(vdd) * v(seq_enp1)
benp2 enp_drive2 0 v = v(vdd) * v(seq_enp2)
benp3 enp_drive3 0 v = v(vdd) * v(seq_enp3)
benp4 enp_drive4 0 v = v(vdd) * v(seq_enp4)
benp5 enp_drive5 0 v = v(vdd) * v(seq_enp5)
benp6 enp_drive6 0 v = v(vdd) * v(seq_enp6)
benp7 enp_drive7 0 v = v(vdd) * v(seq_enp7)
brst0 rst_drive0 0 v = v(vdd) * v(seq_rst0)
brst1 rst_drive1 0 v = v(vdd) * v(seq_rst1)
brst2 rst_drive2 0 v = v(vdd) * v(seq_rst2)
brst3 rst_drive3 0 v = v(vdd) * v(seq_rst3)
brst4 rst_drive4 0 v = v(vdd) * v(seq_rst4)
brst5 rst_drive5 0 v = v(vdd) * v(seq_rst5)
brst6 rst_drive6 0 v = v(vdd) * v(seq_rst6)
brst7 rst_drive7 0 v = v(vdd) * v(seq_rst7)
bsel0 sel_drive0 0 v = v(vdd) * v(seq_sel0)
bsel1 sel_drive1 0 v = v(vdd) * v(seq_sel1)
bsel2 sel_drive2 0 v = v(vdd) * v(seq_sel2)

* bench reference current, switched by the sequencer's en
biref vdd iref i = 1u * v(seq_en)

* ngspice folds the model line to lower case, path and all, so the image is linked
* into the run folder under a lower-case name; a missing image stops the run here,
* because the co-simulation would otherwise wait for it with no ports
.control
shell ln -sf $ROOT/build/seq/phr_seq8_cosim.vvp phr_seq8_cosim.vvp
shell test -r phr_seq8_cosim.vvp
if $shellstatus <> 0
  echo "sequencer: no image $ROOT/build/seq/phr_seq8_cosim.vvp, run make cosim"
  quit 1
end
.endc
