* phr_seq in icarus between the bench's logic inputs and the channel's enables

* the bench drives clk, rst_n, wake and cal from 0 to vdd; clk may stop after en is low,
* or once ready is high with wake held high to the end
ainputs [clk rst_n wake cal] [clk_d rst_n_d wake_d cal_d] seq_input
.model seq_input adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p

* d_cosim fills each vector from its top bit down, so both lists run from bit 3 to bit 0
aseq [cal_d wake_d rst_n_d clk_d] [cal_ok_d ready_d fg_rst_d en_d] seq
.model seq d_cosim simulation="ivlng" sim_args=["phr_seq_cosim.vvp"] delay=1n

aoutputs [en_d fg_rst_d ready_d cal_ok_d] [seq_en seq_rst ready cal_ok] seq_output
.model seq_output dac_bridge out_low=0 out_high=1 t_rise=2n t_fall=2n

* output drivers swing from vss to vdd, into the fixture's drive resistance
ben en_drive 0 v = v(vdd) * v(seq_en)
brst rst_drive 0 v = v(vdd) * v(seq_rst)

* bench reference current, switched by the sequencer's en
biref vdd iref i = 1u * v(seq_en)

* ngspice folds the model line to lower case, path and all, so the image is linked
* into the run folder under a lower-case name; a missing image stops the run here,
* because the co-simulation would otherwise wait for it with no ports
.control
shell ln -sf $ROOT/build/seq/phr_seq_cosim.vvp phr_seq_cosim.vvp
shell test -r phr_seq_cosim.vvp
if $shellstatus <> 0
  echo "sequencer: no image $ROOT/build/seq/phr_seq_cosim.vvp, run make cosim"
  quit 1
end
.endc
