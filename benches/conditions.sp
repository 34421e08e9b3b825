* Conditions every bench shares (architecture, section 4): one place for VREF, the master
* current, the range's codes, N, P and the window V_sw from the swing sum.
* A line marked PLANNING holds a value whose block does not exist yet; it is replaced when
* that block is built and measured. Included by every bench with .include.

* VREF: electrode potential and integrator reference, driven from outside; centred at the
* lowest supply (3.0 V) so the window keeps the same room to both rails there.
.param vref = 1.5
* Master bias current, from outside into IBIAS (counted in the supply current).
.param ibias = 50n
* Cap bank and comparator codes of the +/-100 nA range. PLANNING: cap_bank and comparator not built.
.param cap_code = 7
.param dsel_code = 1
* Synchronous periods N and counter preset P of one conversion. PLANNING: sequencer not built.
.param n_sync = 1024
.param p_preset = 512
.param t_clk = 4u

* Swing sum (architecture section 4; design-review findings O4, B2), worst corner ff, 3.0 V,
* 125 C, low MIM C, highest I_ref, delta as the loop sees it:
*   V_sw >= delta_loop + (|I_in| + I_ref) T_clk / C + feed-through + lag
* PLANNING: C, I_ref, delta, feed-through and lag until cap_bank, references and comparator exist.
* PLANNING: integrating C at low MIM corner (2 pF nominal x 0.89).
.param c_int_low = 1.78p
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
* The window half-width: the swing sum above, rounded up to 10 mV (0.876 V -> 0.88 V today).
.param v_sw = {ceil(100*(delta_loop + (iin_max + iref_max)*t_clk/c_int_low + v_feed + v_lag))/100}
