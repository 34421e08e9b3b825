# comparator layout

The layout of the hysteretic comparator in cells/comparator.spice, drawn by the plan in
blueprint_cells/blocks/comparator.py and placed by blueprint_cells/placement.py. Every figure below
names the command that made it.

## 1. Placement

`placement.columns` draws groups in columns side by side. Each group faces left or right, and its
met2 tracks leave on that side into the channel between two columns. A group facing right is drawn
mirrored. A net that enters a channel from both sides takes one met1 spine there, unless its tracks
would cross a track of another net on met2. In that case it takes a spine on each side. Spines whose
heights do not overlap share a slot, and the nets listed first in the plan's SHORT take the slots
nearest the groups. A net with spines in several channels is joined by met3 bridges over the columns
between them. A net wired by a single track takes no spine at all.

The spine of a net in the plan's APART (th and tl) has only a spine of a net in SHIELDS (VCM and
AVSS), or an empty slot, on each side wherever their heights overlap. A group may name nets whose
tracks come first in each of its rows, bottom up. Each input pair uses this to run its AVSS gate
track between VIN and its threshold node. `groups.stack`, the single column of the other blocks, is
unchanged, and those blocks build to the same shapes as before.

## 2. Groups

The plan places each input pair common-centroid in a ring of its own, with its dummies tied to AVSS.
The four pfets whose bulk is VCM sit in an n-tap ring on VCM. Each threshold node has a MIM array
of 16 units of 6 x 6 um in a dummy ring, and its 2 x 2 um unit sits in a dummy ring of its own.

Each detector keeps its high-impedance node inside one column. Its load group holds every pfet on
that node, the gain device and clamp in one row and the mirror, load and enable in the other, with
the node's units nearest the channel. It sits right above its pair, and both face the same channel.
The lower detector faces left, so `common.turned` turns every unit of its pair alike and its drains
stay nearest the channel.

The set gate, its starved source and the sink of zu form two groups, up_set_p and up_set_n. They
face the upper load group across its channel, level with its gain row, so zu stays in that channel
and only sb runs on to the core. The reset gate and the sink of zd do the same beside the lower
detector.

The refresh and limit devices of th form th_n and th_p, next to the array of th. Those of tl form
tl_n and tl_p, next to the array of tl. Everything on th lies left of the upper detector and
everything on tl right of the lower one. Neither node enters the core's channel, and only OUT and qr
come to them from the core, on bridges at the height of their gate tracks.

The clamp-gate replica of ten units is folded into three rows by `common.folded`. The latch with
the reset's gates, the groups gated by d and db, the delay stage, the delta selects and the kick
drivers form the core, with the nfet half and the pfet half facing one channel.

The columns run from left to right as the table below gives them, each listed from the bottom up.

| column | groups, bottom to top | faces |
|---|---|---|
| 1 | mim_up, th_n, th_p, cg_p | right |
| 2 | up_tail, pair_up, up_load, ten_up | right, ten_up left |
| 3 | sel_n, up_set_p, up_set_n, hub_n, cg_n, delay_n, latch_n | right, the set groups left |
| 4 | kick_p, sel_p, dn_set_p, dn_set_n, hub_p, delay_p, latch_p | left, the reset groups right |
| 5 | dn_tail, pair_dn, dn_load, ten_dn | left, ten_dn right |
| 6 | mim_dn, tl_n, tl_p | left |

## 3. Figures

The size and area below come from `make layout` and from the sign-off run P4 of the comparator
design note, which reports comparator.area_um2 and the block's wiring.

| figure | value |
|---|---|
| width x height | 254.29 x 116.11 um |
| area | 29527 um2 |
| area with the sampler (1385.6 um2) | 30913 um2 |
| wiring of the whole block | 1452 fF |
| drc, lvs, pex | pass, 105 devices and 10 ports matched |

Each net's capacitance below is the sum of every capacitor on that net in
build/signoff/channel-post/netlists/comparator.spice, the netlist that the pex check of the same run
writes. A capacitor to another net counts in full on both nets, and one to AVSS is the substrate.
The sums come from this command.

    awk '/^C/ {c[$2] += $4; c[$3] += $4} END {for (n in c) printf "%s %.2f\n", n, c[n] * 1e15}' \
        build/signoff/channel-post/netlists/comparator.spice

| net | fF | net | fF | net | fF |
|---|---|---|---|---|---|
| xu | 12.75 | xd | 11.80 | dl | 16.28 |
| yu | 19.36 | yd | 18.38 | vcl | 83.82 |
| tu | 14.81 | td | 14.29 | sb | 24.58 |
| zu | 10.04 | zd | 10.83 | rb | 22.66 |
| pu | 5.28 | pd | 5.12 | q | 15.10 |
| d | 29.34 | db | 33.39 | qb | 24.61 |
| dn | 13.53 | th | 124.95 | tl | 124.18 |
| OUT | 33.05 | qr | 40.26 | rst_b | 26.09 |

The coupling of th and tl to each switching net comes from the same netlist, summed over every
capacitor between the two nets by this command.

    awk '/^C/ && ($2 == "th" || $3 == "th") {n = $2 == "th" ? $3 : $2; c[n] += $4}
         END {for (n in c) printf "%s %.2f\n", n, c[n] * 1e15}' \
        build/signoff/channel-post/netlists/comparator.spice

The table below gives them, with tl read the same way. A net not listed couples less than 0.01 fF
to both nodes. That covers q, qb, sb, rb, d, db, dl, dn, gu, hd, gj, hj, sn, rn, RST and rst_b.

| net | th, fF | tl, fF |
|---|---|---|
| OUT | 0.15 | 0.12 |
| qr | 0.13 | 0.21 |
| zu | 0.01 | 0.00 |
| zd | 0.00 | 0.01 |
| th or tl, each other | 0.00 | 0.00 |
| VIN | 0.77 | 0.70 |
| kick plate, ku or kd | 6.40 | 4.19 |
| VCM | 70.32 | 74.40 |
| AVSS | 39.62 | 41.18 |

An earlier array of one threshold node with 15 hold units, drawn alone by
`standalone.mim_array(6.0, [("VREF", 15), ("ku", 1)], "th", "AVSS", cols=4)` and extracted by
Magic's `extract all` and `ext2spice cthresh 0`, put 91.0 fF on its top plate, and a 2 um unit in
its ring, drawn the same way, 3.0 fF. The array of 16 hold units was not extracted alone, so the
share of th and tl that is wiring outside the arrays is not split out here.

## 4. Open items

zu and zd carry 10.0 and 10.8 fF, not the 5 fF wanted. Their spines now stay in the detector's
channel, 10 and 14 um long. What remains is mostly inside the groups. The tracks and stubs of zu run
beside those of pu in the gain row, and beside AVSS and VBNC in the sink's row.

xu and xd carry 12.8 and 11.8 fF, not the 5 fF wanted. Most of it is coupling to the nets that run
beside them. The tracks of tu and yu lie on each side of xu in the pair, and the spines of yu and tu
stand next to its spine in the channel. The spine itself runs about 26 um, from the pair's lower row
to the load group above it.

dl carries 16.3 fF, not 6 fF. The other fast nets carry 14 to 41 fF, against the 10 fF wanted, qr the
most, as it now drives the kick selects as well as the refresh gates. sb and rb carry 24.6 and
22.7 fF, since each runs from its detector to the core.

The area is almost four times the 8000 um2 budget for the comparator and the sampler.

The comparator bench runs on this layout after extraction (comparator design note, section 5).
