* ------------------------------------------------------------------------------------------------
* sampler.spice: thick-oxide master-slave latch, reset to D_0 = -1
* ------------------------------------------------------------------------------------------------
* Outside reset D changes only at a rising CLK edge, so the references it steers follow the clock.
* Driven by the comparator directly, U free-runs as a triangle whose period has nothing to do with
* the clock.
* Static CMOS, so it draws current only at its edges.
* RST must fall while CLK is low (the sequencer's order), else D takes the master's value at once.
.subckt sampler AVDD AVSS IN CLK RST D
xclk_p clk_b CLK AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 m=1
xclk_n clk_b CLK AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 m=1
* Master: transparent while CLK is low, holds while it is high.
xm_in_n mi clk_b IN AVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 m=1
xm_in_p mi CLK IN AVDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 m=1
xm_inv_p mb mi AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 m=1
xm_inv_n mb mi AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 m=1
xm_fb_p mf mb AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 m=1
xm_fb_n mf mb AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 m=1
xm_hold_n mi CLK mf AVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 m=1
xm_hold_p mi clk_b mf AVDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 m=1
* Slave: transparent while CLK is high; D = NOR(s, RST), so RST forces D low.
xs_in_n s CLK mb AVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 m=1
xs_in_p s clk_b mb AVDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 m=1
xnor_pa dn s AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 m=1
xnor_pb D RST dn AVDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 m=1
xnor_na D s AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 m=1
xnor_nb D RST AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 m=1
* Slave hold while CLK is low: s = not D, so a reset also clears s.
xs_fb_p sf D AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 m=1
xs_fb_n sf D AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 m=1
xs_hold_n s clk_b sf AVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 m=1
xs_hold_p s CLK sf AVDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 m=1
.ends sampler
