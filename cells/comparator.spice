* ------------------------------------------------------------------------------------------------
* comparator: hysteretic comparator, delta from a capacitor ratio
* ------------------------------------------------------------------------------------------------
.subckt comparator AVDD AVSS VIN VCM OUT DSEL0 DSEL1 VBNC VBPC RST

* ---------------------------------------------------------------- upper detector, VIN against th
* The clamp holds xu a little above the gain stage's trip, so xu swings about 0.2 V, not a volt,
* when VIN crosses. It drains into the tail, so the detector draws its tail current and no more.
* xup_clear empties zu as the detector is disarmed: the 20 nA sink alone took microseconds, and a
* detector re-armed with zu still high fired at once (seen after extraction at start-up).
xup_in        xu   VIN   tu  AVSS sky130_fd_pr__nfet_g5v0d10v5 w=1    l=2   m=2
xup_ref       yu   th    tu  AVSS sky130_fd_pr__nfet_g5v0d10v5 w=1    l=2   m=2
xup_tail      tu   VBNC  AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=1.55 l=4  m=2
xup_load      yu   yu    AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8   m=1
xup_mirror    xu   yu    AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8   m=1
xup_clamp     tu   vcl   xu  AVDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8   m=1
xup_enable    pu   d     AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=1   l=0.5 m=1
xup_gain      zu   xu    pu  AVDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5  l=0.5 m=2
xup_sink      zu   VBNC  AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4   m=2
xup_clear     zu   d     AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 m=1

* ---------------------------------------------------------------- lower detector, tl against VIN
xdn_in        xd   tl    td  AVSS sky130_fd_pr__nfet_g5v0d10v5 w=1    l=2   m=2
xdn_ref       yd   VIN   td  AVSS sky130_fd_pr__nfet_g5v0d10v5 w=1    l=2   m=2
xdn_tail      td   VBNC  AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=1.55 l=4  m=2
xdn_load      yd   yd    AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8   m=1
xdn_mirror    xd   yd    AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8   m=1
xdn_clamp     td   vcl   xd  AVDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8   m=1
xdn_enable    pd   db    AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=1   l=0.5 m=1
xdn_gain      zd   xd    pd  AVDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5  l=0.5 m=2
xdn_sink      zd   VBNC  AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4   m=2
xdn_clear     zd   db    AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 m=1

* ---------------------------------------------------------------- clamp gate
* A replica of the gain stage at its trip over a replica of the clamp at a tenth of its
* width ratio: the clamps carry about 1 nA when their node reaches the trip.
xcg_gain      rs   rs    AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5  l=0.5 m=1
xcg_clamp     vcl  vcl   rs  AVDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8   m=10
xcg_sink      vcl  VBNC  AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4  m=1

* ---------------------------------------------------------------- reset
* While RST is high the latch holds OUT low, qr holds th on VCM with its kick plate down, and dl
* holds d high, so the upper detector is off and tl is on VCM too. On release th is kicked as after a
* fall, and d enables the upper detector one delay later, when th has settled.
xinvr_p       rst_b RST  AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 m=1
xinvr_n       rst_b RST  AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 m=1

* ---------------------------------------------------------------- set-reset latch
* Each detector is heard only while d says its threshold is the live one, so a detector that
* is still settling after a flip can't flip the latch back. The gates that take zu and zd pull up
* through 25 nA sources: z lingers near mid-supply on a slow ramp, and a plain gate drew 25 uA there.
xset_ps       ss   VBPC  AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=1    l=4   m=1
xset_pa       sb   zu    ss  AVDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 m=1
xset_pb       sb   db    AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 m=1
xset_na       sb   zu    sn  AVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 m=1
xset_nb       sn   db    AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 m=1
xreset_ps     rs2  VBPC  AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=1    l=4   m=1
xreset_pa     rb   zd    rs2 AVDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 m=1
xreset_pb     rb   d     AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 m=1
xreset_na     rb   zd    rn  AVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 m=1
xreset_nb     rn   d     AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 m=1
xq_pa         q    sb    AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 m=1
xq_pb         q    qb    AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 m=1
xq_na         q    sb    qn  AVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 m=1
xq_nb         qn   qb    AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 m=1
xqb_pa        qb   rb    AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 m=1
xqb_pb        qb   q     AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 m=1
xqb_pc        qb   rst_b AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 m=1
xqb_na        qb   rb    qbn AVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 m=1
xqb_nb        qbn  q     qbm AVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 m=1
xqb_nc        qbm  rst_b AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 m=1

* ---------------------------------------------------------------- output
xout_p        OUT  qb    AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 m=1
xout_n        OUT  qb    AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 m=1
xoutb_p       qr   OUT   qrp  AVDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 m=1
xoutb_pr      qrp  RST   AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 m=1
xoutb_n       qr   OUT   AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 m=1
xoutb_nr      qr   RST   AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 m=1

* ---------------------------------------------------------------- threshold refresh
* Driven from OUT and qr, one and two gates after the latch. q and qb finish their swing while the
* refresh is still closed, so what they couple into th and tl goes to VCM.
xrefresh_up_n th   OUT   VCM  AVSS sky130_fd_pr__nfet_g5v0d10v5 w=1    l=0.5 m=1
xrefresh_up_p th   qr    VCM  AVDD sky130_fd_pr__pfet_g5v0d10v5 w=2    l=0.5 m=1
xrefresh_dn_n tl   qr    VCM  AVSS sky130_fd_pr__nfet_g5v0d10v5 w=1    l=0.5 m=1
xrefresh_dn_p tl   OUT   VCM  AVDD sky130_fd_pr__pfet_g5v0d10v5 w=2    l=0.5 m=1

* ---------------------------------------------------------------- threshold limits
* The live threshold node floats. These diodes to VCM keep it within a threshold voltage of VCM,
* so a node left anywhere at power-up (0.25 V at ff, 3.6 V, 125 C after extraction) stays reachable.
xlimit_up_n   th   VCM   VCM  AVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8   m=1
xlimit_up_p   th   VCM   VCM  AVDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8   m=1
xlimit_dn_n   tl   VCM   VCM  AVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8   m=1
xlimit_dn_p   tl   VCM   VCM  AVDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8   m=1

* ---------------------------------------------------------------- delay from q to d
* The starved stage slews dl; the long devices of dn keep the crowbar under 1 uA while dl passes.
xdelay_sp     ds   VBPC  AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=2    l=4   m=1
xdelay_p      dl   qb    ds  AVDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 m=1
xdelay_pr     dl   rst_b ds  AVDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 m=1
xdelay_n      dl   qb    dm  AVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 m=1
xdelay_nr     dm   rst_b dt  AVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 m=1
xdelay_sn     dt   VBNC  AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=2    l=4   m=1
xslow_p       dn   dl    AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4   m=1
xslow_n       dn   dl    AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4   m=1
xsharp_p      d    dn    AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 m=1
xsharp_n      d    dn    AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 m=1
xinvd_p       db   d     AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 m=1
xinvd_n       db   d     AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 m=1

* ---------------------------------------------------------------- delta select
xinv0_p       ds0b DSEL0 AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 m=1
xinv0_n       ds0b DSEL0 AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 m=1
xinv1_p       ds1b DSEL1 AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 m=1
xinv1_n       ds1b DSEL1 AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 m=1

* ---------------------------------------------------------------- kick selects
* gu is low (ku to VCM) while qr and DSEL1 are high. hd is high (kd to AVSS) while qr is low and DSEL1
* high. The 10 mV pair (gj, hj) does the same from DSEL0.
* The selects take qr, the refresh's own gate, not d: a plate that followed d lagged its node's release
* by the delay, and two flips inside it left a kick reversed or missing.
xselu_pa      gu   qr    AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 m=1
xselu_pb      gu   DSEL1 AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 m=1
xselu_na      gu   qr    gun AVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 m=1
xselu_nb      gun  DSEL1 AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 m=1
xseld_pa      hdp  qr    AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 m=1
xseld_pb      hd   ds1b  hdp AVDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 m=1
xseld_na      hd   qr    AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 m=1
xseld_nb      hd   ds1b  AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 m=1
xselju_pa     gj   qr    AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 m=1
xselju_pb     gj   DSEL0 AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 m=1
xselju_na     gj   qr    gjn AVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 m=1
xselju_nb     gjn  DSEL0 AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 m=1
xseljd_pa     hjp  qr    AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 m=1
xseljd_pb     hj   ds0b  hjp AVDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 m=1
xseljd_na     hj   qr    AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 m=1
xseljd_nb     hj   ds0b  AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 m=1

* ---------------------------------------------------------------- kick drivers
* Their pfets sit in a well of their own at VCM. In the AVDD well the body effect left them
* almost off at sf, 3.6 V, -40 C, and a kick took microseconds.
xkicku_p      ku   gu    VCM  VCM  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 m=1
xkicku_n      ku   gu    AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 m=1
xkickd_p      kd   hd    VCM  VCM  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 m=1
xkickd_n      kd   hd    AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 m=1
xkickju_p     ju   gj    VCM  VCM  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 m=1
xkickju_n     ju   gj    AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 m=1
xkickjd_p     jd   hj    VCM  VCM  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 m=1
xkickjd_n     jd   hj    AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 m=1

* ---------------------------------------------------------------- threshold capacitors
* delta is VCM x kick / total on each threshold node. The kick is 1 of 17 units, and one 2 um unit
* gives the 10 mV setting.
xcap_up_hold  th   VCM   sky130_fd_pr__cap_mim_m3_1 w=6 l=6 m=16
xcap_up_kick  th   ku    sky130_fd_pr__cap_mim_m3_1 w=6 l=6 m=1
xcap_up_ten   th   ju    sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1
xcap_dn_hold  tl   VCM   sky130_fd_pr__cap_mim_m3_1 w=6 l=6 m=16
xcap_dn_kick  tl   kd    sky130_fd_pr__cap_mim_m3_1 w=6 l=6 m=1
xcap_dn_ten   tl   jd    sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1
.ends comparator
