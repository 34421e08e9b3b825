* ------------------------------------------------------------------------------------------------
* conditions.sp: conditions every bench shares
* ------------------------------------------------------------------------------------------------
* One place for VREF, VCM, the two master currents, the range's codes, N, P and the window V_sw.
* A line marked PLANNING holds a value whose block does not exist yet; it is replaced when
* that block is built and measured. Included by every bench with .include.

* VCM: the integrator's and comparator's reference, driven from outside.
.param vcm = 1.65
* VREF: the electrode potential, held at IIN by the input buffer. The buffer's pass device and its
* cascode need VREF about 0.65 V below VCM, for the summing node dips 0.25 V as the references toggle.
.param vref = 1.0
* Master bias current, from outside into IBIAS (counted in the supply current).
.param ibias = 50n
* Reference current into IREF at the +/-100 nA range and at the 50 pA reference. The references
* mirror it about four times (125 nA and 50 pA at tt).
.param iref     = 31n
.param iref_low = 12.5p
* Cap bank and comparator codes of the +/-100 nA range: cap_code 7 is the bank's largest setting
* (8 units); dsel_code 2 (DSEL1 high, DSEL0 low) is the comparator's 100 mV setting.
.param cap_code = 7
.param dsel_code = 2
* Synchronous periods N and counter preset P of one conversion, the sequencer's and the counter's
* defaults. At I_ref 124.4 to 127.2 nA the ideal model puts +/-100 nA on codes 106 to 1174 at most.
.param n_sync   = 664
.param p_preset = 640
.param t_clk = 4u

* ---------------------------------------------------------------- swing window
* The window half-width V_sw holds, at the worst corner (low MIM C, highest I_ref):
*   V_sw >= delta_loop + (|I_in| + I_ref) T_clk / C + v_feed + v_lag
* Integrating C at low MIM C, cap_code 7: 8 units x (20 um)^2 x 1.78 fF/um2 = 5.70 pF. The edge
* growth is left out, which only under-states C.
.param c_unit_w   = 20
.param c_int_low  = {8*c_unit_w*c_unit_w*1.78e-15}
* Highest and lowest I_ref the references bench measured after extraction, over the corners and
* the mismatch samples (127.2 and 124.4 nA), rounded outward to 1 nA. The swing sum takes the
* highest, and the range bench's stand-in references the lowest.
.param iref_max   = 128n
.param iref_min   = 124n
* Largest input magnitude of the range.
.param iin_max    = 100n
* Delta as the loop sees it: the largest threshold the comparator bench measured after extraction,
* 115.15 mV at fs_3v0_125, rounded up to 1 mV.
.param delta_loop = 0.116
* PLANNING: OTA feed-through, the change of I/Gm when D flips.
.param v_feed     = 0.12
* Comparator delay: the longest the comparator bench measured after extraction, 765.8 ns at
* fs_3v6_125, rounded up to 10 ns. The lag term takes it at the steepest slope. delta_loop holds the
* same lag, so the window and the range bench's loop both count it twice.
.param t_cmp      = 0.77u
.param v_lag      = {t_cmp*(iin_max + iref_max)/c_int_low}
* Swing sum, rounded up to 10 mV (0.427 V -> 0.43 V).
.param v_sum      = {ceil(100*(delta_loop + (iin_max + iref_max)*t_clk/c_int_low + v_feed + v_lag))/100}
* Window half-width: the sum. The integrator bench judges the gain over VCM +/- V_sw, and the
* range bench fails when U leaves it.
.param v_sw       = {v_sum}

* Electrode model: pad capacitance at IIN, then the
* solution resistance in series with the double layer C_dl in parallel with R_ct; VREF is driven
* through r_vref from an ideal source.
.param c_pad = 2p
.param r_sol = 10k
.param c_dl = 1n
.param r_ct = 1meg
.param r_vref = 1k
