* Conditions every bench shares (architecture, section 4): one place for VREF, the master
* current, the range's codes, N, P and the window V_sw from the swing sum.
* A line marked PLANNING holds a value whose block does not exist yet; it is replaced when
* that block is built and measured. Included by every bench with .include.

* VREF: electrode potential and integrator reference, driven from outside; centred at the
* lowest supply (3.0 V) so the window keeps the same room to both rails there.
.param vref = 1.5
* Master bias current, from outside into IBIAS (counted in the supply current).
.param ibias = 50n
* Cap bank and comparator codes of the +/-100 nA range: cap_code 7 is the bank's largest setting
* (8 units); dsel_code 2 (DSEL1 high, DSEL0 low) is the comparator's 100 mV setting.
.param cap_code = 7
.param dsel_code = 2
* Synchronous periods N and counter preset P of one conversion. PLANNING: sequencer not built.
.param n_sync = 1024
.param p_preset = 512
.param t_clk = 4u

* Swing sum (architecture section 4; design-review findings O4, B2), worst corner ff, 3.0 V,
* 125 C, low MIM C, highest I_ref, delta as the loop sees it:
*   V_sw >= delta_loop + (|I_in| + I_ref) T_clk / C + feed-through + lag
* PLANNING: I_ref, delta, feed-through and lag until references and comparator exist.
* Integrating C at low MIM C, from the cap bank at cap_code 7: 8 units x (11.5 um)^2 x 1.78 fF/um2
* (edge growth left out: it only adds C) = 1.883 pF.
.param c_unit_w = 20
.param c_int_low = {8*c_unit_w*c_unit_w*1.78e-15}
* PLANNING: highest I_ref over corners (references not built).
.param iref_max = 125n
* Largest input magnitude of the range.
.param iin_max = 100n
* PLANNING: delta as the loop sees it, upper bound of the delta rows (comparator not built).
.param delta_loop = 0.12
* PLANNING: OTA feed-through, change of I/Gm when D flips (design-review finding B2).
.param v_feed = 0.12
* PLANNING: comparator lag, slope x delay (design-review finding B2).
.param v_lag = 0.13
* The window half-width: the swing sum above, rounded up to 10 mV (0.848 V -> 0.85 V today).
.param v_sw = {ceil(100*(delta_loop + (iin_max + iref_max)*t_clk/c_int_low + v_feed + v_lag))/100}
* PLANNING: comparator delay bound, the lag term over the fastest slope (|I_in| + I_ref)/C (1.09 us).
.param t_cmp = {v_lag*c_int_low/(iin_max + iref_max)}

* Electrode model (architecture, section 5; design review L1): pad capacitance at IIN, then the
* solution resistance in series with the double layer C_dl in parallel with R_ct; VREF is driven
* through r_vref from an ideal source.
.param c_pad = 2p
.param r_sol = 10k
.param c_dl = 1n
.param r_ct = 1meg
.param r_vref = 1k
