* larch-pile analog top

.include inprot.sp
.include frontend.sp
.include integrator.sp
.include discharge.sp
.include comparator.sp
.include phasegen.sp

.subckt larch_pile VDD VSS VIN VREF VCM IREF CLK RST_N GAIN13 SHORT DOUT FRAME

* pads and quiet rail
xprot VIN VREF VCM vq VDD VSS inprot

* signal path
xfe VIN VREF VCM fe_out chop sel_in sel_ref g13 ib_fe vq VDD VSS frontend
xint fe_out vg vo vcmi vcms phs phb chop rst_int shrt ib_int VDD VSS integrator
xdis IREF vg idis_on shrt vcmi vcms ib_fe ib_int ib_cmp VDD VSS discharge
xcmp vo vg win RST_N ib_cmp DOUT idis_on VDD VSS comparator

* phase generation
xpg CLK src_hi src_lo chop phs phb VDD VSS phasegen

* sequencer, co-simulated
* The input bridge's 1 ns stands for the clock tree and the registers' clock-to-output time.
aseq_in [CLK RST_N SHORT GAIN13] [d_clk d_rst_n d_short d_gain13] seq_in
aseq [d_clk d_rst_n d_short d_gain13]
+ [d_src_hi d_src_lo d_rst_int d_win d_sel_ref d_sel_in d_frame d_g13 d_shrt] seq_logic
aseq_out [d_src_hi d_src_lo d_rst_int d_win d_sel_ref d_sel_in d_frame d_g13 d_shrt]
+ [src_hi src_lo rst_int win sel_ref sel_in frame_int g13 shrt] seq_out
.model seq_in adc_bridge in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=1n fall_delay=1n
.model seq_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer.vvp"]
.model seq_out dac_bridge out_low=0 out_high={vdd} t_rise=0.2n t_fall=0.2n

* FRAME pad driver
xfr1p frame_b frame_int VDD VDD sg13_lv_pmos w=2u l=0.13u
xfr1n frame_b frame_int VSS VSS sg13_lv_nmos w=1u l=0.13u
xfr2p FRAME frame_b VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2
xfr2n FRAME frame_b VSS VSS sg13_lv_nmos w=4u l=0.13u

* wire loads
xw1 fe_out VSS cparasitic c=20f
xw2 vo VSS cparasitic c=20f
xw3 chop VSS cparasitic c=15f
xw4 phs VSS cparasitic c=15f
xw5 phb VSS cparasitic c=15f
xw6 win VSS cparasitic c=10f
.ends larch_pile
