# comparator layout

The layout of the hysteretic comparator in cells/comparator.spice, drawn by the plan in
blueprint_cells/blocks/comparator.py and placed by blueprint_cells/placement.py. Every figure below
names the command that made it.

## 1. Placement

`placement.columns` draws groups in columns side by side. Each group faces left or right, and its
met2 tracks leave on that side into the channel between two columns. A group facing right is drawn
mirrored. A net that enters a channel from both sides takes one met1 spine there, unless its tracks
would cross a track of another net on met2. In that case it takes a spine on each side. Spines whose
heights do not overlap share a slot, and the fast nets take the slots nearest the groups. A net with
spines in several channels is joined by met3 bridges over the columns between them. A net wired by a
single track takes no spine at all. `layout.stack`, the single column of the other blocks, is
unchanged, and those blocks build to the same shapes and netlists as before.

## 2. Groups

The plan places each input pair common-centroid in a ring of its own, with its dummies tied to AVSS.
The four pfets whose bulk is VREF sit in an n-tap ring on VREF. Each threshold node has a MIM array
of 16 units of 6 x 6 um in a dummy ring, and its 2 x 2 um unit sits in a dummy ring of its own. The
logic is grouped around its fast nets rather than by size. One pair of groups holds every device
gated by d or db, with the stages that drive d and db. Rows of logic are ordered so that the fast
nets reach the channel soonest.

The columns run from left to right as the table below gives them, each listed from the bottom up.

| column | groups, bottom to top | faces |
|---|---|---|
| 1 | mim_up, kick_p | right, left |
| 2 | sel_n, ten_up | right |
| 3 | sel_p, up_tail, pair_up, up_load, cg_n, cg_p | left, then right |
| 4 | ugain_n, hub_n, latch_n, dgain_n | right, dgain_n left |
| 5 | ugain_p, hub_p, latch_p, dgain_p | left |
| 6 | ten_dn, dn_load, pair_dn, dn_tail | right, then left |
| 7 | mim_dn | left |

The nfet core in column 4 and the pfet core in column 5 face one channel 18 um wide at matching
heights. The upper detector faces the back of the nfet core and the lower detector the back of the
pfet core, so each detector reaches the core over one column on met3.

## 3. Figures

The size and area below come from `make layout` and from `signoff run signoff/channel.toml --only
drc,lvs,pex -j 2`, which reports comparator.area_um2.

| figure | value |
|---|---|
| width x height | 269.30 x 86.30 um |
| area | 23239 um2 |
| area with the sampler (1385.6 um2) | 24625 um2 |
| wiring of the whole block (comparator.wiring_fF) | 1152.8 fF |
| drc, lvs, pex | pass, 87 devices and 9 ports matched |

Each net's capacitance below is the sum of every capacitor on that net in
build/signoff/channel-post/netlists/comparator.spice, the netlist that the pex check of the same run
writes. A capacitor to another net counts in full on both nets, and one to AVSS is the substrate.
The sums come from this command.

    awk '/^C/ {c[$2] += $4; c[$3] += $4} END {for (n in c) printf "%s %.2f\n", n, c[n] * 1e15}' \
        build/signoff/channel-post/netlists/comparator.spice

| net | fF | net | fF | net | fF |
|---|---|---|---|---|---|
| xu | 18.31 | xd | 15.09 | vcl | 20.30 |
| yu | 12.43 | yd | 11.86 | sb | 17.64 |
| tu | 15.56 | td | 14.05 | rb | 24.80 |
| zu | 10.56 | zd | 11.70 | q | 19.37 |
| pu | 6.09 | pd | 9.99 | qb | 22.56 |
| d | 15.75 | db | 19.73 | dl | 16.98 |
| dn | 14.95 | th | 118.69 | tl | 119.51 |

The MIM array of one threshold node, drawn alone by `mim_array.mim_array(6.0, [("VREF", 15), ("ku",
1)], "th", "AVSS", cols=4)` and extracted by Magic's `extract all` and `ext2spice cthresh 0`, puts
91.0 fF on its top plate. A 2 um unit in its ring, drawn the same way, puts 3.0 fF. About 25 fF of th
and of tl is therefore wiring between the arrays and the core.

## 4. Open items

Only pu and pd are under the 10 fF target. The other fast nets carry 10.6 to 24.8 fF. A net of
two terminals within one row, such as qn or dt, already carries 1.5 to 2.3 fF in this library's
style of strips, stubs and tracks. So q, qb, d and db, with 7 to 13 terminals each, would stay near
10 fF even with no spine at all.

The series nodes of the kick selects (gun, gjn, hdp, hjp) carry 19 to 21 fF, because the two devices
of each sit in different groups. They are not on the list of fast nets.

The area is about three times the 8000 um2 budget for the comparator and the sampler. The four MIM
groups alone take 8062 um2 as the MIM array primitive draws them.

No simulation has been run on this layout. The pending rows for delta_pos and delta_neg still give
the wiring of the earlier draft as their reason.
