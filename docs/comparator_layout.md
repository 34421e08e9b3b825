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
between them. A net wired by a single track takes no spine at all. `layout.stack`, the single column
of the other blocks, is unchanged, and those blocks build to the same shapes as before.

## 2. Groups

The plan places each input pair common-centroid in a ring of its own, with its dummies tied to AVSS.
The four pfets whose bulk is VREF sit in an n-tap ring on VREF. Each threshold node has a MIM array
of 16 units of 6 x 6 um in a dummy ring, and its 2 x 2 um unit sits in a dummy ring of its own.

Each detector keeps its high-impedance node inside one column. Its load group holds every pfet on
that node, the gain device and clamp in one row and the mirror, load and enable in the other, with
the node's units nearest the channel. It sits right above its pair, and both face the same channel.
The lower detector faces left, so `common.turned` turns every unit of its pair alike and its drains
stay nearest the channel. The delay stage has a pair of groups of its own, which face each other
across the upper detector's channel at nearly the same height.

The clamp-gate replica of ten units is folded into three rows by `common.folded`. The latch, the
set and reset gates and the groups gated by d and db form the core, with the nfet half and the pfet
half facing one channel.

The columns run from left to right as the table below gives them, each listed from the bottom up.

| column | groups, bottom to top | faces |
|---|---|---|
| 1 | mim_up, cg_p | right |
| 2 | up_tail, pair_up, up_load, ten_up, limit_n, delay_p | right, then left, delay_p right |
| 3 | ugain_n, latch_n, hub_n, dgain_n, cg_n, delay_n | right, delay_n left |
| 4 | ugain_p, latch_p, hub_p, dgain_p, sel_p | left |
| 5 | dn_tail, pair_dn, dn_load, ten_dn, limit_p, kick_p | left, then right |
| 6 | mim_dn, sel_n | left |

## 3. Figures

The size and area below come from `make layout` and from `signoff run signoff/channel.toml --only
drc,lvs,pex -j 3 -v`, which reports comparator.area_um2 and the block's wiring.

| figure | value |
|---|---|
| width x height | 250.65 x 93.30 um |
| area | 23386 um2 |
| area with the sampler (1385.6 um2) | 24772 um2 |
| wiring of the whole block | 1408 fF |
| drc, lvs, pex | pass, 93 devices and 9 ports matched |

Each net's capacitance below is the sum of every capacitor on that net in
build/signoff/channel-post/netlists/comparator.spice, the netlist that the pex check of the same run
writes. A capacitor to another net counts in full on both nets, and one to AVSS is the substrate.
The sums come from this command.

    awk '/^C/ {c[$2] += $4; c[$3] += $4} END {for (n in c) printf "%s %.2f\n", n, c[n] * 1e15}' \
        build/signoff/channel-post/netlists/comparator.spice

| net | fF | net | fF | net | fF |
|---|---|---|---|---|---|
| xu | 12.29 | xd | 11.88 | dl | 11.35 |
| yu | 19.57 | yd | 19.40 | vcl | 77.03 |
| tu | 14.83 | td | 14.40 | sb | 17.69 |
| zu | 17.10 | zd | 19.58 | rb | 17.45 |
| pu | 5.38 | pd | 5.51 | q | 21.41 |
| d | 22.92 | db | 26.66 | qb | 35.53 |
| dn | 18.03 | th | 142.01 | tl | 144.03 |

The MIM array of one threshold node, drawn alone by `mim_array.mim_array(6.0, [("VREF", 15), ("ku",
1)], "th", "AVSS", cols=4)` and extracted by Magic's `extract all` and `ext2spice cthresh 0`, puts
91.0 fF on its top plate. A 2 um unit in its ring, drawn the same way, puts 3.0 fF. About 48 fF of th
and 50 fF of tl is therefore wiring between the arrays and the rest of the block.

## 4. Open items

xu and xd carry about 12 fF, not the 5 fF wanted. Most of it is coupling to the nets that run
beside them. The tracks of tu and yu lie on each side of xu in the pair, and the spines of yu and tu
stand next to its spine in the channel. The spine itself runs about 26 um, from the pair's lower row
to the load group above it. A trial with the load group across the channel from its pair, at
unmatched heights, gave 14.6 fF, since its tracks then cross every slot of that channel. Reaching 5 fF would take an empty slot on each side of
these spines and a pair whose drain tracks are not flanked by its other nets.

dl carries 11.4 fF, not 6 fF, because its tracks cross the 10 um channel between delay_n and
delay_p. The other fast nets carry 14 to 36 fF, against the 10 fF wanted. Only pu and pd, whose
wiring stays inside the load group, are under it.

th and tl carry about 48 and 50 fF beyond their arrays, against the 30 fF wanted. Their pair faces
the channel on the far side of its column from the array, so each takes a met3 bridge over it.

The area is about three times the 8000 um2 budget for the comparator and the sampler. The four MIM
groups alone take 8062 um2 as the MIM array primitive draws them.

No simulation has been run on this layout.
