* ------------------------------------------------------------------------------------------------
* input_buffer.spice: electrode held at VREF, its current passed on
* ------------------------------------------------------------------------------------------------
.subckt input_buffer AVDD AVSS IIN VREF OUT IREF VBP VBN VCP

* ---------------------------------------------------------------- bias pair
* IREF is the gate of the references' 24-segment diode. A 6-segment chain carries four times the
* diode's current, 125 nA at the +/-100 nA range, so the pass device never carries less than 25 nA.
* Sink from IIN
xsink_1       sink_1     IREF    AVSS       AVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=20
xsink_2       sink_2     IREF    sink_1     AVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=20
xsink_3       sink_3     IREF    sink_2     AVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=20
xsink_4       sink_4     IREF    sink_3     AVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=20
xsink_5       sink_5     IREF    sink_4     AVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=20
xsink_6       IIN        IREF    sink_5     AVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=20

* Feeder into the p diode, one diode's current
xfeed_1       feed_1     IREF    AVSS       AVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=20
xfeed_2       feed_2     IREF    feed_1     AVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=20
xfeed_3       feed_3     IREF    feed_2     AVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=20
xfeed_4       feed_4     IREF    feed_3     AVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=20
xfeed_5       feed_5     IREF    feed_4     AVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=20
xfeed_6       feed_6     IREF    feed_5     AVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=20
xfeed_7       feed_7     IREF    feed_6     AVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=20
xfeed_8       feed_8     IREF    feed_7     AVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=20
xfeed_9       feed_9     IREF    feed_8     AVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=20
xfeed_10      feed_10    IREF    feed_9     AVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=20
xfeed_11      feed_11    IREF    feed_10    AVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=20
xfeed_12      feed_12    IREF    feed_11    AVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=20
xfeed_13      feed_13    IREF    feed_12    AVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=20
xfeed_14      feed_14    IREF    feed_13    AVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=20
xfeed_15      feed_15    IREF    feed_14    AVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=20
xfeed_16      feed_16    IREF    feed_15    AVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=20
xfeed_17      feed_17    IREF    feed_16    AVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=20
xfeed_18      feed_18    IREF    feed_17    AVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=20
xfeed_19      feed_19    IREF    feed_18    AVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=20
xfeed_20      feed_20    IREF    feed_19    AVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=20
xfeed_21      feed_21    IREF    feed_20    AVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=20
xfeed_22      feed_22    IREF    feed_21    AVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=20
xfeed_23      feed_23    IREF    feed_22    AVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=20
xfeed_24      vp         IREF    feed_23    AVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=20

* p diode
xpdiode_1     pdiode_1   vp      AVDD       AVDD sky130_fd_pr__pfet_g5v0d10v5 w=1.26 l=20
xpdiode_2     pdiode_2   vp      pdiode_1   AVDD sky130_fd_pr__pfet_g5v0d10v5 w=1.26 l=20
xpdiode_3     pdiode_3   vp      pdiode_2   AVDD sky130_fd_pr__pfet_g5v0d10v5 w=1.26 l=20
xpdiode_4     pdiode_4   vp      pdiode_3   AVDD sky130_fd_pr__pfet_g5v0d10v5 w=1.26 l=20
xpdiode_5     pdiode_5   vp      pdiode_4   AVDD sky130_fd_pr__pfet_g5v0d10v5 w=1.26 l=20
xpdiode_6     pdiode_6   vp      pdiode_5   AVDD sky130_fd_pr__pfet_g5v0d10v5 w=1.26 l=20
xpdiode_7     pdiode_7   vp      pdiode_6   AVDD sky130_fd_pr__pfet_g5v0d10v5 w=1.26 l=20
xpdiode_8     pdiode_8   vp      pdiode_7   AVDD sky130_fd_pr__pfet_g5v0d10v5 w=1.26 l=20
xpdiode_9     pdiode_9   vp      pdiode_8   AVDD sky130_fd_pr__pfet_g5v0d10v5 w=1.26 l=20
xpdiode_10    pdiode_10  vp      pdiode_9   AVDD sky130_fd_pr__pfet_g5v0d10v5 w=1.26 l=20
xpdiode_11    pdiode_11  vp      pdiode_10  AVDD sky130_fd_pr__pfet_g5v0d10v5 w=1.26 l=20
xpdiode_12    pdiode_12  vp      pdiode_11  AVDD sky130_fd_pr__pfet_g5v0d10v5 w=1.26 l=20
xpdiode_13    pdiode_13  vp      pdiode_12  AVDD sky130_fd_pr__pfet_g5v0d10v5 w=1.26 l=20
xpdiode_14    pdiode_14  vp      pdiode_13  AVDD sky130_fd_pr__pfet_g5v0d10v5 w=1.26 l=20
xpdiode_15    pdiode_15  vp      pdiode_14  AVDD sky130_fd_pr__pfet_g5v0d10v5 w=1.26 l=20
xpdiode_16    pdiode_16  vp      pdiode_15  AVDD sky130_fd_pr__pfet_g5v0d10v5 w=1.26 l=20
xpdiode_17    pdiode_17  vp      pdiode_16  AVDD sky130_fd_pr__pfet_g5v0d10v5 w=1.26 l=20
xpdiode_18    pdiode_18  vp      pdiode_17  AVDD sky130_fd_pr__pfet_g5v0d10v5 w=1.26 l=20
xpdiode_19    pdiode_19  vp      pdiode_18  AVDD sky130_fd_pr__pfet_g5v0d10v5 w=1.26 l=20
xpdiode_20    pdiode_20  vp      pdiode_19  AVDD sky130_fd_pr__pfet_g5v0d10v5 w=1.26 l=20
xpdiode_21    pdiode_21  vp      pdiode_20  AVDD sky130_fd_pr__pfet_g5v0d10v5 w=1.26 l=20
xpdiode_22    pdiode_22  vp      pdiode_21  AVDD sky130_fd_pr__pfet_g5v0d10v5 w=1.26 l=20
xpdiode_23    pdiode_23  vp      pdiode_22  AVDD sky130_fd_pr__pfet_g5v0d10v5 w=1.26 l=20
xpdiode_24    vp         vp      pdiode_23  AVDD sky130_fd_pr__pfet_g5v0d10v5 w=1.26 l=20

* Source into OUT, matched to the sink
xsource_1     source_1   vp      AVDD       AVDD sky130_fd_pr__pfet_g5v0d10v5 w=1.26 l=20
xsource_2     source_2   vp      source_1   AVDD sky130_fd_pr__pfet_g5v0d10v5 w=1.26 l=20
xsource_3     source_3   vp      source_2   AVDD sky130_fd_pr__pfet_g5v0d10v5 w=1.26 l=20
xsource_4     source_4   vp      source_3   AVDD sky130_fd_pr__pfet_g5v0d10v5 w=1.26 l=20
xsource_5     source_5   vp      source_4   AVDD sky130_fd_pr__pfet_g5v0d10v5 w=1.26 l=20
xsource_6     OUT        vp      source_5   AVDD sky130_fd_pr__pfet_g5v0d10v5 w=1.26 l=20

* ---------------------------------------------------------------- pass device and cascode
* The cascode keeps the pass device's drain still when the summing node steps. Without it the
* pass device's output conductance and gate coupling put 2 to 3 % of a period's reference charge
* through a 1 nF electrode per toggle.
xpass         x          gate    IIN        AVSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=8
xcasc         OUT        vcas    x          AVSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 m=4

* Cascode gate: a narrow diode on VREF at about 10 nA sits 0.1 to 0.25 V above the cascode's
* V_GS, which is the pass device's V_DS. The current returns through the VREF pin.
xlevel_src    vcas       VBP     AVDD       AVDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20
xlevel        vcas       vcas    VREF       AVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20
xlevel_cap    AVSS       vcas    AVSS       AVSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10 m=2

* ---------------------------------------------------------------- regulating amplifier
* IIN drives the output side, so the pass gate falls as IIN rises. The cascoded load keeps both
* input devices' drains within a few tens of mV, which holds the systematic offset under 1 mV
* at 3.6 V and 125 C.
xtail         tail       VBN     AVSS       AVSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8
xin_ref       ldiode     VREF    tail       AVSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 m=2
xin_sense     gate       IIN     tail       AVSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 m=2
xload_ref     top_ref    ldiode  AVDD       AVDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8
xload_out     top_out    ldiode  AVDD       AVDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8
xcasc_ref     ldiode     VCP     top_ref    AVDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1
xcasc_out     gate       VCP     top_out    AVDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1

* Pass gate held against AVSS: the gate is the loop's slow pole. Its 1 pF, with 0.6 pF on the
* cascode's gate, holds the kick after extraction near half its limit: with a third and a half of
* them, the wiring's coupling took it to 1.06 % at ff, 3.0 V, -40 C.
xgate_cap     AVSS       gate    AVSS       AVSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10 m=3
.ends input_buffer
