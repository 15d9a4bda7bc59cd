* ============================================================================
* kpc_channel.spice    stimulator channel top level
* ============================================================================
.subckt kpc_channel VDDH VDD VSS WE RE VCM VTH IREF EN CLK START
+ CODE0 CODE1 CODE2 CODE3 CODE4 CODE5
+ NSTIM0 NSTIM1 NSTIM2 NSTIM3 NSTIM4 NSTIM5
+ NGAP0 NGAP1 NGAP2 NGAP3 NGAP4 NGAP5
+ NREC0 NREC1 NREC2 NREC3 NREC4 NREC5 NREC6 MODE0 MODE1
+ TRIP BUSY

* ---------------------------------------------------------------------------
* bias and enable
* ---------------------------------------------------------------------------
XBIAS VDDH VDD VSS EN enh enhb ibota vlcm clrh vgood kpc_bias
XLSEN VDDH VDD VSS EN clrh enh enhb kpc_ls

* ---------------------------------------------------------------------------
* stimulus IDAC
* ---------------------------------------------------------------------------
* reference enabled by the sequencer in PREP and STIM
XIDAC VDDH VSS IREF WE refen_h refen_hb on0 on1 on2 on3 on4 on5 on6
+ onb0 onb1 onb2 onb3 onb4 onb5 onb6 kpc_idac
XLSRF VDDH VDD VSS refen clrh refen_h refen_hb kpc_ls
XLSC0 VDDH VDD VSS cell0 clrh on0 onb0 kpc_ls
XLSC1 VDDH VDD VSS cell1 clrh on1 onb1 kpc_ls
XLSC2 VDDH VDD VSS cell2 clrh on2 onb2 kpc_ls
XLSC3 VDDH VDD VSS cell3 clrh on3 onb3 kpc_ls
XLSC4 VDDH VDD VSS cell4 clrh on4 onb4 kpc_ls
XLSC5 VDDH VDD VSS cell5 clrh on5 onb5 kpc_ls
XLSC6 VDDH VDD VSS cell6 clrh on6 onb6 kpc_ls

* ---------------------------------------------------------------------------
* sampled comparator
* ---------------------------------------------------------------------------
XCREF VSS VTH VCM vthf vcmf kpc_cref
XCOMP VDDH VDD VSS WE RE vthf vcmf vlcm phisc_h phisc_hb s2_h s2_hb rstt latch tripc kpc_comp
XLSPS VDDH VDD VSS phisc clrh phisc_h phisc_hb kpc_ls
XLSS2 VDDH VDD VSS s2 clrh s2_h s2_hb kpc_ls

* ---------------------------------------------------------------------------
* clamp OTA and switch bank
* ---------------------------------------------------------------------------
XOTA  VDDH VSS vh VCM ota ibota enh enhb cc kpc_ota
XSW   VDDH VSS WE RE VCM ota vh nd_h sreg_h srecm_h slin_h slin_hb sh_h sh_hb sidle_h cc
+ kpc_hvsw
XLSND VDDH VDD VSS ndon clrh nd_h nd_hb kpc_ls
XLSRG VDDH VDD VSS re_vss clrh sreg_h sreg_hb kpc_ls
XLSRC VDDH VDD VSS re_vcm clrh srecm_h srecm_hb kpc_ls
XLSLN VDDH VDD VSS linon clrh slin_h slin_hb kpc_ls
XLSSH VDDH VDD VSS phish clrh sh_h sh_hb kpc_ls
XLSID VDDH VDD VSS we_vcm clrh sidle_h sidle_hb kpc_ls

* ---------------------------------------------------------------------------
* phases
* ---------------------------------------------------------------------------
XCLK VDD VSS EN CLK slew_en clamp_en cmp_en hold_en phisc phish rstt s2 latch
+ strobe ndon linon clklost kpc_clkgen

* ---------------------------------------------------------------------------
* sequencer
* ---------------------------------------------------------------------------
* kpc_seq runs in Verilator through d_cosim. Its inputs are read by bridges at
* VDD/2 and every output is redriven by a kit buffer. d_cosim takes the first
* node of each list as the vector's most significant bit. The 10 ns output delay
* and 5 ns bridge edges stand for the flops and their buffers, and keep the
* time step from collapsing at clock and switch events.
XBTR tripb tripc VDD VSS sg13g2_buf_1
XBCK clkd  CLK   VDD VSS sg13g2_buf_1
ADIN [MODE1 MODE0 NREC6 NREC5 NREC4 NREC3 NREC2 NREC1 NREC0 NGAP5 NGAP4 NGAP3 NGAP2 NGAP1
+ NGAP0 NSTIM5 NSTIM4 NSTIM3 NSTIM2 NSTIM1 NSTIM0 CODE5 CODE4 CODE3 CODE2 CODE1
+ CODE0 tripb START clklost vgood EN strobe clkd]
+ [d_mode1 d_mode0 d_nrec6 d_nrec5 d_nrec4 d_nrec3 d_nrec2 d_nrec1 d_nrec0 d_ngap5 d_ngap4 d_ngap3
+ d_ngap2 d_ngap1 d_ngap0 d_nstim5 d_nstim4 d_nstim3 d_nstim2 d_nstim1 d_nstim0 d_code5
+ d_code4 d_code3 d_code2 d_code1 d_code0 d_trip d_start d_lost d_vgood d_en
+ d_strobe d_clk] kpc_seq_in
.model kpc_seq_in adc_bridge in_low={0.45*vdd} in_high={0.55*vdd}
ASEQ [d_mode1 d_mode0 d_nrec6 d_nrec5 d_nrec4 d_nrec3 d_nrec2 d_nrec1 d_nrec0 d_ngap5 d_ngap4 d_ngap3
+ d_ngap2 d_ngap1 d_ngap0 d_nstim5 d_nstim4 d_nstim3 d_nstim2 d_nstim1 d_nstim0 d_code5
+ d_code4 d_code3 d_code2 d_code1 d_code0 d_trip d_start d_lost d_vgood d_en
+ d_strobe d_clk]
+ [d_ref d_we_vcm d_busy d_trip_q d_hold d_cmp d_clamp d_slew d_cell6 d_cell5
+ d_cell4 d_cell3 d_cell2 d_cell1 d_cell0 d_re_vcm d_re_vss] kpc_seq
.model kpc_seq d_cosim simulation="$ROOT/build/cosim/kpc_seq_cosim.so" delay=10n
ADOUT [d_ref d_we_vcm d_busy d_trip_q d_hold d_cmp d_clamp d_slew d_cell6 d_cell5
+ d_cell4 d_cell3 d_cell2 d_cell1 d_cell0 d_re_vcm d_re_vss]
+ [a_ref a_we_vcm a_busy a_trip a_hold a_cmp a_clamp a_slew a_cell6 a_cell5
+ a_cell4 a_cell3 a_cell2 a_cell1 a_cell0 a_re_vcm a_re_vss] kpc_seq_out
.model kpc_seq_out dac_bridge out_low=0 out_high={vdd} t_rise=5n t_fall=5n
XBO0 re_vss   a_re_vss VDD VSS sg13g2_buf_1
XBO1 re_vcm   a_re_vcm VDD VSS sg13g2_buf_1
XBO2 cell0    a_cell0  VDD VSS sg13g2_buf_1
XBO3 cell1    a_cell1  VDD VSS sg13g2_buf_1
XBO4 cell2    a_cell2  VDD VSS sg13g2_buf_1
XBO5 cell3    a_cell3  VDD VSS sg13g2_buf_1
XBO6 cell4    a_cell4  VDD VSS sg13g2_buf_1
XBO7 cell5    a_cell5  VDD VSS sg13g2_buf_1
XBO8 cell6    a_cell6  VDD VSS sg13g2_buf_1
XBO9 slew_en  a_slew   VDD VSS sg13g2_buf_1
XBOA clamp_en a_clamp  VDD VSS sg13g2_buf_1
XBOB cmp_en   a_cmp    VDD VSS sg13g2_buf_1
XBOC hold_en  a_hold   VDD VSS sg13g2_buf_1
XBOD TRIP     a_trip   VDD VSS sg13g2_buf_2
XBOE BUSY     a_busy   VDD VSS sg13g2_buf_2
XBOF we_vcm   a_we_vcm VDD VSS sg13g2_buf_1
XBOG refen    a_ref    VDD VSS sg13g2_buf_1

* wire loads
CWWE WE  VSS 200f
CWRE RE  VSS 200f
CWCK clkd VSS 20f
.ends kpc_channel
