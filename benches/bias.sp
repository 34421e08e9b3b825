* bias: the unit currents that the bias gates hand to the OTA and the comparator
* ------------------------------------------------------------------------------------------------
* bias.sp: unit currents of each bias gate, and the cascode gates
* ------------------------------------------------------------------------------------------------
.include conditions.sp
.options reltol=1e-5 abstol=1e-15

* ---------------------------------------------------------------- circuit
* One unit of the blocks' own size on each current gate, its drain at VCM: the current that one
* device of the OTA's tail and sinks, or of the comparator's tails and pull-ups, receives.
vdd_bias avdd_bias 0 {vdd}
vdd_unit avdd_unit 0 {vdd}
ib avdd_bias ibias {ibias}
xbias avdd_bias 0 ibias vbp vcp vcn vbn vbnc vbpc bias

vdrain drain 0 {vcm}
vsense_vbn  drain dn_vbn  0
vsense_vbnc drain dn_vbnc 0
vsense_vbp  up_vbp  drain 0
vsense_vbpc up_vbpc drain 0
xunit_vbn   dn_vbn  vbn  0         0         sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4
xunit_vbnc  dn_vbnc vbnc 0         0         sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4
xunit_vbp   up_vbp  vbp  avdd_unit avdd_unit sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4
xunit_vbpc  up_vbpc vbpc avdd_unit avdd_unit sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4

.control
set num_threads=1
op
let i_vbn_na   = 1e9*i(vsense_vbn)
let i_vbnc_na  = 1e9*i(vsense_vbnc)
let i_vbp_na   = 1e9*i(vsense_vbp)
let i_vbpc_na  = 1e9*i(vsense_vbpc)
let i_bias_na   = -1e9*i(vdd_bias)
let v_vcn = v(vcn)
let v_vcp = v(avdd_bias) - v(vcp)
print i_vbn_na i_vbnc_na i_vbp_na i_vbpc_na i_bias_na v_vcn v_vcp
.endc
.end
