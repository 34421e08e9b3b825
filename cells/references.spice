* ------------------------------------------------------------------------------------------------
* references.spice: reference source and sink, mirrored from IREF
* ------------------------------------------------------------------------------------------------
* Every unit is a chain of twelve 20 um segments on one gate, always on; D steers its drain to OUT
* or to VCM. A chain switched at the rail instead still carried 16 nA 4 us after turn-off.
.subckt references AVDD AVSS IREF D VCM OUT
* Complement of D for the steering switches
xinv_n db D AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
xinv_p db D AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5
* IREF diode: a quarter of the output current in a unit twice as long
xiref_1 iref_1 IREF AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=20
xiref_2 iref_2 IREF iref_1 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=20
xiref_3 iref_3 IREF iref_2 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=20
xiref_4 iref_4 IREF iref_3 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=20
xiref_5 iref_5 IREF iref_4 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=20
xiref_6 iref_6 IREF iref_5 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=20
xiref_7 iref_7 IREF iref_6 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=20
xiref_8 iref_8 IREF iref_7 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=20
xiref_9 iref_9 IREF iref_8 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=20
xiref_10 iref_10 IREF iref_9 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=20
xiref_11 iref_11 IREF iref_10 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=20
xiref_12 iref_12 IREF iref_11 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=20
xiref_13 iref_13 IREF iref_12 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=20
xiref_14 iref_14 IREF iref_13 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=20
xiref_15 iref_15 IREF iref_14 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=20
xiref_16 iref_16 IREF iref_15 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=20
xiref_17 iref_17 IREF iref_16 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=20
xiref_18 iref_18 IREF iref_17 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=20
xiref_19 iref_19 IREF iref_18 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=20
xiref_20 iref_20 IREF iref_19 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=20
xiref_21 iref_21 IREF iref_20 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=20
xiref_22 iref_22 IREF iref_21 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=20
xiref_23 iref_23 IREF iref_22 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=20
xiref_24 iref_x IREF iref_23 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=20
xiref_sw IREF AVDD iref_x AVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5
* Feeder: one n unit into the p diode
xfeed_1 feed_1 IREF AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=20
xfeed_2 feed_2 IREF feed_1 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=20
xfeed_3 feed_3 IREF feed_2 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=20
xfeed_4 feed_4 IREF feed_3 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=20
xfeed_5 feed_5 IREF feed_4 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=20
xfeed_6 feed_6 IREF feed_5 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=20
xfeed_7 feed_7 IREF feed_6 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=20
xfeed_8 feed_8 IREF feed_7 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=20
xfeed_9 feed_9 IREF feed_8 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=20
xfeed_10 feed_10 IREF feed_9 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=20
xfeed_11 feed_11 IREF feed_10 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=20
xfeed_12 feed_x IREF feed_11 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=20
xfeed_sw vp AVDD feed_x AVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5
* p diode
xpref_1 pref_1 vp AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=1.26 l=20
xpref_2 pref_2 vp pref_1 AVDD sky130_fd_pr__pfet_g5v0d10v5 w=1.26 l=20
xpref_3 pref_3 vp pref_2 AVDD sky130_fd_pr__pfet_g5v0d10v5 w=1.26 l=20
xpref_4 pref_4 vp pref_3 AVDD sky130_fd_pr__pfet_g5v0d10v5 w=1.26 l=20
xpref_5 pref_5 vp pref_4 AVDD sky130_fd_pr__pfet_g5v0d10v5 w=1.26 l=20
xpref_6 pref_6 vp pref_5 AVDD sky130_fd_pr__pfet_g5v0d10v5 w=1.26 l=20
xpref_7 pref_7 vp pref_6 AVDD sky130_fd_pr__pfet_g5v0d10v5 w=1.26 l=20
xpref_8 pref_8 vp pref_7 AVDD sky130_fd_pr__pfet_g5v0d10v5 w=1.26 l=20
xpref_9 pref_9 vp pref_8 AVDD sky130_fd_pr__pfet_g5v0d10v5 w=1.26 l=20
xpref_10 pref_10 vp pref_9 AVDD sky130_fd_pr__pfet_g5v0d10v5 w=1.26 l=20
xpref_11 pref_11 vp pref_10 AVDD sky130_fd_pr__pfet_g5v0d10v5 w=1.26 l=20
xpref_12 pref_x vp pref_11 AVDD sky130_fd_pr__pfet_g5v0d10v5 w=1.26 l=20
xpref_sw vp AVSS pref_x AVDD sky130_fd_pr__pfet_g5v0d10v5 w=1.26 l=0.5
* Sink unit a: to OUT while D is low, else to VCM
xsink_a_1 sink_a_1 IREF AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=20
xsink_a_2 sink_a_2 IREF sink_a_1 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=20
xsink_a_3 sink_a_3 IREF sink_a_2 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=20
xsink_a_4 sink_a_4 IREF sink_a_3 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=20
xsink_a_5 sink_a_5 IREF sink_a_4 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=20
xsink_a_6 sink_a_6 IREF sink_a_5 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=20
xsink_a_7 sink_a_7 IREF sink_a_6 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=20
xsink_a_8 sink_a_8 IREF sink_a_7 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=20
xsink_a_9 sink_a_9 IREF sink_a_8 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=20
xsink_a_10 sink_a_10 IREF sink_a_9 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=20
xsink_a_11 sink_a_11 IREF sink_a_10 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=20
xsink_a_12 sink_a_x IREF sink_a_11 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=20
xsink_a_out OUT db sink_a_x AVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5
xsink_a_dump VCM D sink_a_x AVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5
* Sink unit b: to OUT while D is low, else to VCM
xsink_b_1 sink_b_1 IREF AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=20
xsink_b_2 sink_b_2 IREF sink_b_1 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=20
xsink_b_3 sink_b_3 IREF sink_b_2 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=20
xsink_b_4 sink_b_4 IREF sink_b_3 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=20
xsink_b_5 sink_b_5 IREF sink_b_4 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=20
xsink_b_6 sink_b_6 IREF sink_b_5 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=20
xsink_b_7 sink_b_7 IREF sink_b_6 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=20
xsink_b_8 sink_b_8 IREF sink_b_7 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=20
xsink_b_9 sink_b_9 IREF sink_b_8 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=20
xsink_b_10 sink_b_10 IREF sink_b_9 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=20
xsink_b_11 sink_b_11 IREF sink_b_10 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=20
xsink_b_12 sink_b_x IREF sink_b_11 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=20
xsink_b_out OUT db sink_b_x AVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5
xsink_b_dump VCM D sink_b_x AVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5
* Source unit a: to OUT while D is high, else to VCM
xsrc_a_1 src_a_1 vp AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=1.26 l=20
xsrc_a_2 src_a_2 vp src_a_1 AVDD sky130_fd_pr__pfet_g5v0d10v5 w=1.26 l=20
xsrc_a_3 src_a_3 vp src_a_2 AVDD sky130_fd_pr__pfet_g5v0d10v5 w=1.26 l=20
xsrc_a_4 src_a_4 vp src_a_3 AVDD sky130_fd_pr__pfet_g5v0d10v5 w=1.26 l=20
xsrc_a_5 src_a_5 vp src_a_4 AVDD sky130_fd_pr__pfet_g5v0d10v5 w=1.26 l=20
xsrc_a_6 src_a_6 vp src_a_5 AVDD sky130_fd_pr__pfet_g5v0d10v5 w=1.26 l=20
xsrc_a_7 src_a_7 vp src_a_6 AVDD sky130_fd_pr__pfet_g5v0d10v5 w=1.26 l=20
xsrc_a_8 src_a_8 vp src_a_7 AVDD sky130_fd_pr__pfet_g5v0d10v5 w=1.26 l=20
xsrc_a_9 src_a_9 vp src_a_8 AVDD sky130_fd_pr__pfet_g5v0d10v5 w=1.26 l=20
xsrc_a_10 src_a_10 vp src_a_9 AVDD sky130_fd_pr__pfet_g5v0d10v5 w=1.26 l=20
xsrc_a_11 src_a_11 vp src_a_10 AVDD sky130_fd_pr__pfet_g5v0d10v5 w=1.26 l=20
xsrc_a_12 src_a_x vp src_a_11 AVDD sky130_fd_pr__pfet_g5v0d10v5 w=1.26 l=20
xsrc_a_out OUT db src_a_x AVDD sky130_fd_pr__pfet_g5v0d10v5 w=1.26 l=0.5
xsrc_a_dump VCM D src_a_x AVDD sky130_fd_pr__pfet_g5v0d10v5 w=1.26 l=0.5
* Source unit b: to OUT while D is high, else to VCM
xsrc_b_1 src_b_1 vp AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=1.26 l=20
xsrc_b_2 src_b_2 vp src_b_1 AVDD sky130_fd_pr__pfet_g5v0d10v5 w=1.26 l=20
xsrc_b_3 src_b_3 vp src_b_2 AVDD sky130_fd_pr__pfet_g5v0d10v5 w=1.26 l=20
xsrc_b_4 src_b_4 vp src_b_3 AVDD sky130_fd_pr__pfet_g5v0d10v5 w=1.26 l=20
xsrc_b_5 src_b_5 vp src_b_4 AVDD sky130_fd_pr__pfet_g5v0d10v5 w=1.26 l=20
xsrc_b_6 src_b_6 vp src_b_5 AVDD sky130_fd_pr__pfet_g5v0d10v5 w=1.26 l=20
xsrc_b_7 src_b_7 vp src_b_6 AVDD sky130_fd_pr__pfet_g5v0d10v5 w=1.26 l=20
xsrc_b_8 src_b_8 vp src_b_7 AVDD sky130_fd_pr__pfet_g5v0d10v5 w=1.26 l=20
xsrc_b_9 src_b_9 vp src_b_8 AVDD sky130_fd_pr__pfet_g5v0d10v5 w=1.26 l=20
xsrc_b_10 src_b_10 vp src_b_9 AVDD sky130_fd_pr__pfet_g5v0d10v5 w=1.26 l=20
xsrc_b_11 src_b_11 vp src_b_10 AVDD sky130_fd_pr__pfet_g5v0d10v5 w=1.26 l=20
xsrc_b_12 src_b_x vp src_b_11 AVDD sky130_fd_pr__pfet_g5v0d10v5 w=1.26 l=20
xsrc_b_out OUT db src_b_x AVDD sky130_fd_pr__pfet_g5v0d10v5 w=1.26 l=0.5
xsrc_b_dump VCM D src_b_x AVDD sky130_fd_pr__pfet_g5v0d10v5 w=1.26 l=0.5
* Half-size dummies on OUT in antiphase to the output switches
xdummy_n OUT D OUT AVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5
xdummy_p OUT D OUT AVDD sky130_fd_pr__pfet_g5v0d10v5 w=1.26 l=0.5
.ends references
