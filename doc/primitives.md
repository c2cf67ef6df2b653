# Primitives

The generators draw in Magic through the kit file, so the code below names layer keys such as `diff.n` or `m1` and
rule names such as `poly.space`, never a kit's own layer. Every size comes from the cell's SPICE schematic, which the
reader follows through its .include lines. The kit file names how the kit writes fingers. On SKY130 W is a finger's
width and m the finger count, and on SG13G2 W is the device's total width and ng the finger count (an m there repeats
the whole device). Under both, the reader hands the generators a finger's W and the finger count, and it refuses a
parameter that the kit's convention does not read, such as nf on SKY130 or mult on SG13G2. It also counts each
instance's nodes against the ports of what it instantiates, which is one of our subcircuits or a kit device whose
ports the kit file copies from the kit's own model (four on a transistor, three on a resistor, two on a capacitor).
A node too few or too many would shift every net after it, so the reader refuses the line with the instance, the
subcircuit and both counts.

A kit file gives each rule as the value in the Magic DRC section of the kit's tech file, and on SG13G2 also the
name of the same rule in the kit's KLayout deck (`poly.width {0.13 Gat.a}`), which the generators' messages quote.
The two kits differ in more than numbers. SKY130 contacts land on local interconnect and reach metal 1 through a
second cut, while SG13G2 contacts land on Metal1 directly, so the kit file's contact stack has two levels on SKY130
and one on SG13G2. Magic draws an SG13G2 via1 as the 0.19 um cut with 5 nm of metal round it, so metal 1 must enclose
it by 5 nm more on every side (`via1.m1.enc`), where SKY130 needs nothing on the sides.

## mos_row

A row is a string of fingers, one letter a device and D for a dummy, for example DABBAD. Neighbouring fingers share
diffusion, and every source and drain region is contacted and strapped on a metal 1 column. Active gates get a
contact on a head above the row. A dummy shares diffusion only where its neighbour's region is on the rail. Elsewhere
a break (written |, as in D|ABBA|D) puts it on a diffusion island of its own, whose regions are strapped to its gate,
so that gate, drain and source all sit on the rail and the dummy loads no signal net.

## pair_cc

The common-centroid pair places two rows, ABBA over BAAB for four fingers a device, with a dummy island at each end
of each row. The two rows face away from each other, so their gate heads lie on the outside. Three m2 tracks run
over each row (the first device's drain, the common source, the other drain) and two gate tracks run beside it.
Device A's risers on m1 sit at the left end and B's at the right, so both halves see the same wiring in mirror image.
With two fingers a device the rows are AB over BA, which is common-centroid across the two rows.

When both gates sit on one net, as in a mirror load, a single gate track serves both devices, and a diode's drain
and gate share one riser. The first gate track sits on the gate pads, or higher where its vias' metal 1 would
otherwise come closer than the m1 spacing to the straps below, which happens on SG13G2 at short L. A gate's riser
from its pad runs on past its track where it would be under the kit's least m1 area (SG13G2's 0.09 um2 needs 0.43 um
of a 0.21 um riser), and the pair's box grows to take it in. A diffusion region on the bulk's net must be tied to the ring, or a load's sources on vdd
float. Where the bulk is a terminal of the pair (the source of a load on vdd or of a sink on vss), every region on
that net, the dummy islands' included, gets a via onto the net's track, and the net's risers run on to the top and
bottom edges of the box that the pair returns, which is where the ring's metal starts. Where the bulk is no terminal,
only the dummy islands sit on it, and they are tied through their gates as described under guard_ring.

## mirror_array

A mirror array holds a reference device and one or more outputs, all of one unit size (one W and one L a finger),
in the ratio of their finger counts in the netlist, such as 1 : 8 or the core's 1 : 6 : 29. The units sit on a grid
of slots, and every device's units have their centroid exactly on the grid's centre. Most units go in pairs on two
slots that are each other's image through the centre, handed out from the centre outwards to whichever device is
furthest behind its share, so that each device spreads over the whole array and any dummies fill the outermost
slots. A device with an odd count cannot be made of pairs alone. The one with the fewest units takes the centre slot,
and a second one takes three slots whose centroid is the centre, the slot two columns left of the centre and the
slots one column right of it in the rows above and below. A third odd device takes that triple's image, and where only one triple is taken its image is
filled with dummies. Two devices of one unit each cannot both sit on the centre, so the generator refuses them, and
so it refuses the SKY130 bias block's PTAT mirror as its netlist stands (one unit each for xmp1 and xmp2). The SKY130
mirror at 1 : 6 : 29 is an example, with the diode on the centre and the sink's odd unit in a triple:

```
CBCCCDCCCBCCC
CCCCCBABDCCCC
CCCBCDCCCCCBC
```

Each unit stands on a diffusion island of its own, source on the left and drain on the right, so that any slot can
hold any device without breaking the grid, and every unit sees the same diffusion around it. A shared diffusion
would force a device's units into drain-sharing pairs, which cannot place an odd count on the centre. Every row has
a dummy island at both ends, and a spare slot holds one too. A dummy's regions and gate are strapped together and sit
on the bulk's track.

Every row carries an m2 track for each drain and source net and one for the bulk, and a gate track for each gate net
above its gate pads. m1 risers at the sides join each net's tracks over all rows, drains and sources alternating
between the two sides, and the bulk's risers are the outermost on both and run on to the ring. A diode's drain and
gate share a riser. Between each two rows lies a tap strip with contacts and metal 1 along it, tied through an m2
track to the bulk's risers. Without the strips, signoff's drc failed the core mirrors on latch-up, since their
centres lay more than 15 um (SKY130 LU.2) and 20 um (SG13G2 LU.b) from the ring. With them no unit lies further
from a tap than a row's height.

The array's shape is chosen from an estimate of a unit's width and a row's height, as near square as the slots
allow, and among shapes as square the one with fewer dummies. The generator also reports each device's centroid
against the centre, and tests/test_mirror_array.py checks them from the poly fingers that were painted.

signoff's lvs merges parallel units, so each device is matched at its full width and a unit lost in routing shows
as a size error (the fault mirror_unit_lost, which cuts one unit from its drain track, fails lvs on mirror_bias of
both kits). Magic's extraction (`signoff extract` on commit e7acef9) gives every unit at its unit size and every
dummy with drain, gate, source and bulk on the rail, which signoff drops.

| kit | cell | units in the extraction, by drain | unit W/L (um) | dummies |
|---|---|---|---|---|
| SKY130 | mirror_ratio8 | in 1, out 8 | 4/1 | 6 |
| SKY130 | mirror_bias | nbias 1, tail 6, out 29 | 10/2 | 9 |
| SKY130 | mirror_pmos | in 1, out2 2, out4 4 | 4/2 | 8 |
| SG13G2 | mirror_ratio8 | in 1, out 8 | 2/1 | 6 |
| SG13G2 | mirror_bias | nbias 2, tail 10, s7 72 | 8/4 | 14 |
| SG13G2 | mirror_pmos | in 1, out2 2, out4 4 | 8/4 | 8 |

The arrays take the areas below against the same devices drawn as plain rows (the cells MIRROR_rows, which
layout/tests/mirror_rows.tcl draws for their area only). There each device's fingers share diffusion in rows of at
most the array's column count, each row has a dummy at both ends, and the rows are stacked at the least poly spacing
in the same ring, with no routing, tracks or tap strips. Both are GDS bounding boxes from tools/cell_size.py in the
CI run on a fresh clone at commit e7acef9. The array gives up the shared drains and pays for its tracks, risers and
tap strips, while the plain rows lose area where a device's last row is short. The array comes out 3 to 18 % larger
on four of the six cells, and 22 % smaller on SKY130's mirror_bias and 9 % smaller on SG13G2's mirror_pmos, where
the plain rows end shortest.

| kit | cell | array (um2) | plain rows (um2) |
|---|---|---|---|
| SKY130 | mirror_ratio8 | 203.628 | 183.326 |
| SKY130 | mirror_bias | 1589.064 | 2039.335 |
| SKY130 | mirror_pmos | 299.439 | 291.551 |
| SG13G2 | mirror_ratio8 | 131.007 | 111.430 |
| SG13G2 | mirror_bias | 4749.381 | 4502.728 |
| SG13G2 | mirror_pmos | 815.990 | 898.782 |

## mim_array

A MIM array holds one or more capacitors made of equal units of one W and L, each capacitor in the count of units
that its netlist gives it (four for the core's Cc, one and four for mim_ratio). The units are placed on a grid of
slots by the same rule as the mirror array's (pattern::mirror_slots), so that every capacitor's centroid lies exactly
on the grid's centre, and a ring of dummy units surrounds the grid. Both plates of a dummy sit on the dummy net
(vss), so every active unit sees the same neighbours on all four sides. Of the shapes that are at most 1.5 times as
wide as high, or as high as wide, ring included, the generator takes the one with the fewest slots, and of those the
squarest. The test cells come out as below, with A the first capacitor and D a dummy.

```
mim_cc    mim_ratio
DDDD      DDDDD
DAAD      DDBDD
DAAD      DBABD
DDDD      DDBDD
          DDDDD
```

Between each two columns runs a channel with two lanes, the left one for the column on its left and the right one
for the column on its right. A lane carries one capacitor's bottom strap on the MIM's lower metal (met3 on SKY130,
Metal5 on SG13G2) and its top strap on the metal above (met4, TopMetal1), one over the other. Each unit reaches its
lane with a tab of its bottom plate over its lower half and a tab of its top contact along its upper edge, so a
column can hold the units of two capacitors at most, and the generator refuses a grid that puts three nets in one
column. The top straps run up to one bus a net above the array, which lies on the lower metal, and the bottom straps
run down to one bus a net below it on the upper metal, so that no strap crosses another on its own layer. The buses
lie on a track grid of their own pitch from the cell's origin, and each is labelled at its left end. The dummies of the top and bottom rows tie their top contact to their bottom plate through
a via just outside the MIM, inside a strap of the dummy net along that edge (the lower metal at the top, the upper
metal at the bottom), and the side columns' dummies reach the outer lanes, which join both straps.

The top contact of a unit is a strip along its edge, an eighth of L high and at least as high as the upper metal's
least width, instead of the whole plate. Magic's SKY130 extraction counts met4 over met3 at 84 aF/um2 even where the
MIM lies between them, because its MIM plane comes after the metals in the extraction order, although the MIM's top
plate there is on met4's own net. A unit contacted over its whole area read 21 fF more between its plates in
`signoff extract`, 4.6 % of Cc. With the strip the extra is about 1 %, and the hand calculation below agrees with the
extracted netlist within 2 %.

The spacings come from the kit file. On SKY130 a lane keeps 1.34 um from every MIM, since Magic's capm.11 applies to
any met3 that does not surround the MIM, a via3 included, so the via that ties a dummy keeps that distance too, and
the rows lie 1.48 um apart (capm.2b's 1.2 um between bottom plates with their 0.14 um enclosure). On SG13G2 a
bottom plate is wider than 10 um, so M5.f sets 0.6 um beside it, and TopMetal1's 1.64 um width and space (TM1.a,
TM1.b) make the channel 7.32 um wide against 3.84 um on SKY130. The kit file also gives each MIM device's W and L
limits, 2 to 30 um on both kits, which are those of the kit's own Magic device generator (tests/test_mim_array.py
reads them back from the kit), and the generator refuses a unit outside them, under the MIM's least width or off the
grid.

The test cells give the figures below, from `signoff extract` in the clone of the CI run on a fresh clone at commit
5b7768a, with the AC measurement of checks/mim_cap.py at tt on the extracted netlist beside the hand value (README,
MIM capacitance check). The extracted netlist gives the substrate of a cell with no tap as the node
untied_substrate, and "to vss" is what a plate has to the dummies and their straps. The bottom plate, on the lower
metal, has the larger share to the substrate, which is why Cc's bottom plate goes to out. The top plate of
mim_ratio's single unit has 4 to 5 % of its value to vss, from the dummies around it.

| kit | cell | capacitor (top, bottom) | units | hand (fF) | extracted, AC (fF) | difference | top to substrate (fF) | bottom to substrate (fF) | top to vss (fF) | bottom to vss (fF) |
|---|---|---|---|---|---|---|---|---|---|---|
| SKY130 | mim_cc | z, out | 4 | 1816.8 | 1837.0 | +1.11 % | 10.5 | 20.1 | 6.7 | 14.9 |
| SKY130 | mim_ratio | top_a, bottom_a | 1 | 206.0 | 208.8 | +1.34 % | 2.1 | 5.4 | 8.8 | 4.3 |
| SKY130 | mim_ratio | top_b, bottom_b | 4 | 824.2 | 835.9 | +1.42 % | 8.7 | 10.1 | 3.5 | 16.2 |
| SG13G2 | mim_cc | z, out | 4 | 2503.9 | 2514.5 | +0.43 % | 20.5 | 24.2 | 6.9 | 22.9 |
| SG13G2 | mim_ratio | top_a, bottom_a | 1 | 151.6 | 153.0 | +0.93 % | 4.0 | 6.6 | 7.1 | 2.9 |
| SG13G2 | mim_ratio | top_b, bottom_b | 4 | 606.4 | 613.1 | +1.10 % | 13.1 | 8.9 | 5.0 | 22.3 |

The ring and the channels cost area. mim_cc takes 5210 um2 on SKY130 and 10691 um2 on SG13G2 (sizes under Test
cells), 5.8 and 6.4 times the 900 um2 and 1665 um2 of the single capacitors that the four units replace, since twelve
of its sixteen units are dummies.

## guard_ring

A tap ring around a given box: p-tap for an NMOS pair, n-tap in an n-well for a PMOS pair. Each side is contacted
along its length and carries the contact stack's metals up to m1. The dummies' gates run on poly under the risers to
a contact just inside the ring, and their metal joins the ring there.

## Least sizes

pair_cc refuses a size it cannot draw, and each message names the rules that set the limit. The build then stops
with exit status 1 and writes no GDS. The least sizes below are those of the test cells pair_cc_small, which pass signoff's drc, lvs and pex on each
kit. W is a finger's width. On SG13G2 it is the netlist's W over ng, which must lie on the 5 nm grid.

SKY130's own least L of 0.15 um is refused, because a gate head wide enough for its contact then comes closer than
the poly spacing to the next finger's head. An odd finger count is refused on both kits ("a common-centroid pair
splits each device over two rows, so its finger count must be even, not 3").

### SKY130

| size | least that draws clean | set by |
|---|---|---|
| finger W | 1.12 um | three m2 tracks over each row (via1.width, via1.m1.enc.end, m2.space) |
| L | 0.20 um | gate heads at the finger pitch (poly.space, cont.width, poly.cont.enc) |

| size refused | message |
|---|---|
| W under 0.29 um | W = 0.285 um is too narrow for a diffusion contact, which needs at least 0.290 um by cont.width and diff.cont.enc.end |
| W from 0.29 to 1.12 um | W = 1.115 um is too narrow for 3 m2 tracks over the row, which need at least 1.120 um by via1.width, via1.m1.enc.end and m2.space |
| L under 0.15 um | L = 0.145 um is under poly.width, 0.15 um |
| L from 0.15 to 0.20 um | L = 0.195 um is too short for gate heads at this pitch, which need at least 0.200 um by poly.space, cont.width and poly.cont.enc |

### SG13G2

| size | least that draws clean | set by |
|---|---|---|
| finger W | 1.15 um | three m2 tracks over each row (V1.a, V1.c1, M2.b) |
| L | 0.13 um | poly.width (Gat.a) |

| size refused | message |
|---|---|
| W under 0.30 um | W = 0.295 um is too narrow for a diffusion contact, which needs at least 0.300 um by cont.width (Cnt.a) and diff.cont.enc.end (Cnt.c) |
| W from 0.30 to 1.15 um | W = 1.145 um is too narrow for 3 m2 tracks over the row, which need at least 1.150 um by via1.width (V1.a), via1.m1.enc.end (V1.c1) and m2.space (M2.b) |
| L under 0.13 um | L = 0.125 um is under poly.width (Gat.a), 0.13 um |
| a finger W off the grid | netlist:line: transistor xa has W a finger of 1.1525 um (W over ng=2), off the kit's 0.005 um grid |

A kit file that lacks a rule or layer which a generator reads fails at that lookup with the kit's and the rule's
name (`kit sg13g2 has no rule 'poly.endcap'`), and a kit with no kit file fails before Magic draws anything
(`unknown kit 'nokit': there is no kit file layout/kit/nokit.tcl`).

## Test cells

| cell | SKY130 devices | SG13G2 devices | ring |
|---|---|---|---|
| pair_cc_n | nfet_01v8, W = 2 um, L = 0.5 um, 4 fingers a device | the core's input pair, sg13_lv_nmos 80/2 um, 10 fingers a device | p-tap |
| pair_cc_p | pfet_01v8, W = 4 um, L = 1 um, 2 fingers a device | the core's load size, sg13_lv_pmos 20/0.3 um, 2 fingers a device | n-tap in n-well |
| pair_cc_load | the core's mirror load, pfet_01v8 8/0.5 um a finger, 6 fingers a device, sources on vdd | the core's mirror load, sg13_lv_pmos 20/0.3 um, 2 fingers a device, sources on vdd | n-tap in n-well |
| pair_cc_sink | nfet_01v8, W = 10 um, L = 2 um, 2 fingers a device, sources on vss | the core's mirror unit twice, sg13_lv_nmos 16/4 um, 2 fingers a device, sources on vss | p-tap |
| pair_cc_small | nfet_01v8 at the least size, 1.12/0.2 um, 2 fingers a device | sg13_lv_nmos at the least size, 2.3/0.13 um, 2 fingers a device | p-tap |
| mirror_ratio8 | nfet_01v8, a diode of one 4/1 um unit and an output of eight, sources on vss | sg13_lv_nmos, a diode of one 2/1 um unit and an output of eight, sources on vss | p-tap |
| mirror_bias | the core's bias mirror, 1 : 6 : 29 nfet_01v8 units of 10/2 um (the diode, M5 and M7) | the core's bias mirror, 2 : 10 : 72 sg13_lv_nmos units of 8/4 um | p-tap |
| mirror_pmos | pfet_01v8 at 1 : 2 : 4 units of 4/2 um (the bias block's PMOS unit), a diode and two outputs, sources on vdd | sg13_lv_pmos at 1 : 2 : 4 units of 8/4 um, a diode and two outputs, sources on vdd | n-tap in n-well |
| mim_cc | the core's Cc, four sky130_fd_pr__cap_mim_m3_1 units of 14.92 x 14.92 um, top plate on z | the core's Cc, four cap_cmim units of 20.375 x 20.375 um, top plate on z | none, and twelve dummy units on vss round the units |
| mim_ratio | two capacitors of 10 x 10 um units in the ratio 1 : 4, interleaved | the same of cap_cmim | none, and twenty dummy units on vss |

SKY130 sizes are a finger's, SG13G2 sizes the device's total. pair_cc_n, pair_cc_p and pair_cc_small give the
common source a port of its own. pair_cc_load, pair_cc_sink and the mirrors put it on the bulk rail, which is the
case of the op-amp's load and of every mirror.

The sizes below are those that CI printed on a fresh clone at commit 4a56e99 (.ci/run, whose `make test` runs
`signoff run` on both kits' configurations, `make lvs-klayout` and tools/cell_size.py). The width and height are the
GDS bounding box, implants included, and their product equals the area that signoff printed. Every cell passed drc,
lvs and pex in that run, every SG13G2 cell matched in the kit's KLayout LVS deck, and the wiring capacitance is
signoff's pex figure. The SKY130 cells other than pair_cc_small print the same figures as in the runs on 623b487 and
4093ffa, and their GDS equal those of commit cd79385, before the SG13G2 kit file, shape for shape on every layer in a
KLayout comparison of each layer's merged region.

| kit | cell | width (um) | height (um) | area (um2) | wiring (fF) |
|---|---|---|---|---|---|
| SKY130 | pair_cc_n | 10.770 | 7.930 | 85.406 | 18.44 |
| SKY130 | pair_cc_p | 11.320 | 12.040 | 136.293 | 40.21 |
| SKY130 | pair_cc_load | 12.440 | 19.240 | 239.346 | 67.29 |
| SKY130 | pair_cc_sink | 15.210 | 23.930 | 363.975 | 41.28 |
| SKY130 | pair_cc_small | 8.010 | 6.170 | 49.422 | 11.18 |
| SG13G2 | pair_cc_n | 33.850 | 19.580 | 662.783 | 109.01 |
| SG13G2 | pair_cc_p | 8.430 | 24.000 | 202.320 | 36.73 |
| SG13G2 | pair_cc_load | 8.430 | 23.460 | 197.768 | 32.20 |
| SG13G2 | pair_cc_sink | 22.810 | 19.580 | 446.620 | 64.33 |
| SG13G2 | pair_cc_small | 7.330 | 5.880 | 43.100 | 13.52 |

The mirror cells are from the CI run on a fresh clone at commit e7acef9, in which every cell of both kits passed
drc, lvs and pex, the SG13G2 mirrors matched in the KLayout LVS deck, checks/guard_ring.py found a closed ring round
every pair and mirror cell, and the pair cells printed the figures above again.

| kit | cell | width (um) | height (um) | area (um2) | wiring (fF) |
|---|---|---|---|---|---|
| SKY130 | mirror_ratio8 | 11.950 | 17.040 | 203.628 | 35.80 |
| SKY130 | mirror_bias | 45.350 | 35.040 | 1589.064 | 231.74 |
| SKY130 | mirror_pmos | 17.460 | 17.150 | 299.439 | 80.03 |
| SG13G2 | mirror_ratio8 | 12.030 | 10.890 | 131.007 | 31.02 |
| SG13G2 | mirror_bias | 71.430 | 66.490 | 4749.381 | 789.22 |
| SG13G2 | mirror_pmos | 27.840 | 29.310 | 815.990 | 101.87 |

The MIM cells are from the signoff runs of the CI run on a fresh clone at commit 5b7768a, in which both passed drc,
lvs and pex on each kit and matched in the kit's KLayout LVS deck on SG13G2. That run's pytest stage failed on the
kit-file lookup tests, which commit c26c865 mends without a change to any layout. signoff's lvs shows each capacitor as one device at its
full value once the units are merged, top plate first, and drops the dummies, whose plates are both on vss (on
SKY130's mim_cc netgen compares one cap_mim_m3_1 of 890.43 um2, four units of 14.92 x 14.92 um, from z to out).

| kit | cell | width (um) | height (um) | area (um2) | wiring (fF) |
|---|---|---|---|---|---|
| SKY130 | mim_cc | 74.640 | 69.800 | 5209.872 | 141.96 |
| SKY130 | mim_ratio | 68.800 | 62.780 | 4319.264 | 156.99 |
| SG13G2 | mim_cc | 109.140 | 97.960 | 10691.354 | 164.03 |
| SG13G2 | mim_ratio | 84.960 | 73.320 | 6229.267 | 152.60 |
