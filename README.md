# howlgen

howlgen is a set of Magic Tcl generators for analog layout primitives: rows of gate fingers, common-centroid pairs,
ratioed mirror arrays, guard rings and, later, MIM and resistor arrays. We prove them on a two-stage Miller op-amp with its own bias
block, drawn on SKY130 and on SG13G2 from the same generator code. A generator reads device sizes from the block's
SPICE schematic and every layer and rule from a kit file under layout/kit/, so no primitive names a kit.

At present the kit files of both kits, five test cells of the common-centroid pair and three of the mirror array in
their guard rings on each kit, the sized op-amp cores of both kits, and the bias blocks of both kits with each
op-amp's top netlist and its startup and supply testbenches are built. Everything else of the plan stands in
signoff/pending, which CI prints.

## On a fresh machine

```sh
make          # every layout and testbench deck of both kits into build/ (Magic and xschem in batch)
make test     # pytest with make lvs-klayout beside it, signoff run on both kits' configurations, make guard-ring,
              # the cell sizes and signoff/pending
make lvs-klayout  # the SG13G2 kit's KLayout LVS deck on every SG13G2 cell
make guard-ring   # our guard-ring check on every pair and mirror cell of both kits
```

Before anything that runs Python (`make test`, `make sizing`, `make attempts` and `make bias-study`), make installs
the packages of requirements.txt (pytest, pytest-xdist, the KLayout module, numpy and spicelib) into .venv with the machine's
python3, and installs them again whenever requirements.txt is newer than that install. `make venv` does only this
step, and a PYTHON given on the command line (`make test PYTHON=python3`) is used as it is, without .venv. `.ci/run`
installs any missing Debian package (make, tcl, python3-venv) and then calls `make test`, so a fresh clone is set up
the same way as a fresh machine. It fails when pytest, either signoff run, the KLayout LVS or the guard-ring check
fails. pytest also runs the committed core of each kit at its law at the five corners, so a change that breaks one of
its rows fails CI.

`make test` runs pytest across the cores with pytest-xdist (`PYTEST_WORKERS=2` sets the number of workers, auto by
default). Each worker builds what its tests need in its own copy of the project under pytest's temporary folder, and
the tests that share one costly sizing run of a kit go to one worker. The KLayout LVS runs beside pytest, with its
output kept in build/test/lvs_klayout.out and printed whole when pytest ends. The two signoff runs then follow one
after the other. They can't run side by side, since signoff plants each fault in a copy of the project with its
build/ folder, and that copy would take in the other run's build/signoff/NAME/ while it is being written.

On a fresh clone of commit 8bbc117 with an empty HOME, `.ci/run` took the following times. CI's own run of 0bdc2ef,
before pytest ran across the cores, took 1194 s on 8 cores. Most of what remains is the SG13G2 signoff run, whose
faults check alone took 234 s on 8 cores and 405 s on 2.

| .ci/run at 8bbc117 | 8 cores | 2 cores (taskset -c 0,1) |
|---|---|---|
| pytest, 1083 cases | 3.1 min | 11.7 min |
| whole run | 10.9 min | 26.2 min |

## Sign-off

The project needs the `signoff` command (version 1.6c here), which judges DRC, LVS, extraction and the
specification's rows. Its configurations are signoff/opamp_sky130.toml and signoff/opamp_sg13g2.toml, each of which
includes the locked limits file of its kit unchanged. The last line of a run is its verdict, and only SIGNOFF PASS
means signed off. SIGNOFF OPEN means that everything which failed is listed in signoff/pending, so the block is not
signed off yet.

### KLayout LVS on SG13G2

signoff's LVS (Magic extraction and netgen) is the sign-off on both kits. The specification also asks for KLayout LVS
on SG13G2, so `make lvs-klayout` runs the kit's own deck ($PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/lvs/sg13g2.lvs,
read from the kit and never copied) on every cell of `sg13g2_PAIRS`, `sg13g2_MIRRORS` and `sg13g2_MIMS` against
netlist/sg13g2/CELL.spice, the schematic
that signoff compares. `make test` runs the same command as its own stage.

The deck reads kit transistors only as M lines and MIM capacitors only as C lines, and takes an X line for an empty
black box, while ngspice needs the X lines. tools/lvs_klayout.py therefore writes an M-form copy of the netlist into
the cell's run folder, in which every X line of sg13_lv_nmos, sg13_lv_pmos, sg13_hv_nmos or sg13_hv_pmos becomes an M
line (`xa d g s b sg13_lv_nmos w=80u l=2u ng=10` is written as `Mxa d g s b ...`) and every cap_cmim a C line, top
plate first (`Cxcc1 z out cap_cmim ...`). X lines of our own subcircuits and of rppd stay as they are, each .include is inlined from its path relative to the including file, and inline comments are left out, since
the deck reads neither `$` comments nor a comment line inside a card. The deck compares total W and L after it has
merged the fingers, so ng is not checked. A dummy whose drain, source and bulk are one net is dropped by the deck and
must not be in the schematic, while any other dummy must be listed.

KLayout exits 0 when the netlists differ, so a cell passes only when the log of its own run holds the deck's line
`INFO : Congratulations! Netlists match.` and KLayout exits 0. A mismatch line, a non-zero exit, a log with no verdict
or with both verdicts, a missing layout, netlist or log, and a run past 900 s each fail the cell, and make fails when
any cell fails or when no cell is listed. The tool prints one line a cell (`lvs-klayout: pair_cc_n: match in 3.3 s`,
or the reason with the log's path). `make lvs-klayout SG13G2_NETLIST=DIR` judges the same layouts against the netlists
in DIR, which is how the tests change one width and expect a mismatch. In the CI run on a fresh clone at commit
e7acef9 the deck took 3.7 to 6.0 s on each of the eight SG13G2 test cells.

| file in build/sg13g2/lvs_klayout/CELL/ | contents |
|---|---|
| CELL.cdl | the M-form copy that the deck reads |
| CELL.log | the deck's log, with its verdict line |
| CELL.lvsdb | KLayout's LVS database, for the netlist browser |
| CELL_extracted.cir | the netlist that the deck extracted from the layout |
| klayout.out | KLayout's own output, with its errors |

## Guard-ring check

Extraction does not see a guard ring that is open, missing or of the wrong tap type, so `make guard-ring` runs our
own check, checks/guard_ring.py, on every GDS of `PAIRS` and `MIRRORS` (build/KIT/CELL.gds, where the folder names
the kit), and `make test` runs the same command as its own stage. An empty list fails. The check reads the GDS with
the KLayout module and flattens its one top cell. A gate is poly over transistor diffusion, and every gate of the
cell must lie in a hole of one polygon of tap. Where tap strips between the rows join the ring, the polygon has a hole
a row, and its holes count together when each holds whole the diffusion of the devices whose gates it holds. A strip
drawn through a device does not part the ring in this way, and then only the hole that holds the most gates counts.
Each metal of the contact stack must close round the gates in the same way where it lies over that tap. Shapes of a
ring layer that touch only at a point are kept apart, as Magic's extraction keeps them, so a ring whose two sides meet
only at a corner is open there.

A gate's type comes from its implant and its well together. An NMOS gate is n+ outside the n-well and a PMOS gate is
p+ in it, and a gate whose implant and well disagree fails with its place, as does a gate that straddles the n-well
edge. A gate that is only partly under its implant fails too, and its ring is still judged by its well. The tap must
be a p-tap outside the n-well round NMOS gates or an n-tap in the n-well round PMOS gates, and a cell with gates of
both types fails, since each type would need its own ring.

The cuts of each contact level (over the tap and over both layers that they join) may leave no stretch of the ring
uncovered longer than two of their pitches, counted along both sides round a corner. Magic writes a contact area as
an array at the kit's pitch and can drop one cut where two of its contact tiles meet, which leaves a pitch and a
spacing between cuts. Two missing cuts leave two pitches and a spacing, so the limit lies between the two. In the
cells built now the longest stretch lies at a corner of the SG13G2 mirror_ratio8, where one cut is dropped.

| kit | tap | metals over the tap | cuts (pitch, limit) |
|---|---|---|---|
| SKY130 | tap 65/44, under psdm 94/20 for a p-tap, or under nsdm 93/44 in nwell 64/20 for an n-tap | li1 67/20, met1 68/20 | licon1 66/44 (0.34 um, 0.68 um), mcon 67/44 (0.36 um, 0.72 um) |
| SG13G2 | Activ 1/0 that is not the transistors' own, under pSD 14/0 for a p-tap, or in NWell 31/0 without pSD for an n-tap | Metal1 8/0 | Cont 6/0 (0.34 um, 0.68 um) |

A gate's implant is read from the same layers as the tap's. On SKY130 a gate is p+ under psdm without nsdm and n+
under nsdm without psdm, and on SG13G2 it is p+ under pSD and n+ with no pSD over any part of it.

The layer numbers are those of each kit's KLayout layer properties and the pitches those of its Magic cifoutput, and
the tests read both files of the kit and compare. On SG13G2 the tap shares Activ with the transistors, so round NMOS
gates the check takes as tap every Activ but the n+ outside NWell, and round PMOS gates every Activ but the p+ in it.

The check prints one line a cell, for example
`guard-ring: sky130/pair_cc_n: closed p-tap ring round 12 NMOS gates, outer box (-2.275, -1.605) to (8.245, 6.075) um`,
and it adds the number of holes after the gates when a ring has more than one. A failing cell's line gives every fault
with its place in um (`tap open at (4.705, 21.665) to (5.705, 22.075) um`, or
`tap open at the point (-1.865, -0.795) um` where two pieces meet only at a point), and the check then exits 1. A
stretch without cuts is given by its length, the least growth at which the cuts join round every gate, and by the
places where the ring's band, left bare by the cuts at the limit, reaches from a hole to the outside. To find where a
ring is open, the check bridges each point where two pieces meet and then closes the ring's pieces in growing steps, up
to a gap of 5.12 um, until its holes hold every gate. A ring that does not close across that counts as missing. A
missing or unreadable GDS, a folder that names no kit, more than one top cell and a cell with no gate each fail the
cell.

Two faults in tests/faults/ test the check. guard_ring_missing draws the pair test cell without its ring, and
guard_ring_broken leaves a 1 um gap in the top side of the ring's tap, contacts and metal. pytest applies each to a
copy of the project, builds pair_cc_n (missing) or pair_cc_sink, mirror_ratio8 and mirror_pmos (broken) of both
kits there with make, and expects the check to fail on each faulty cell and to pass on the same cell of the unpatched
copy, where every pair and mirror cell of both kits must pass. The tests also compare the ring's outer box that the
check reads on the built pair_cc_n and mirror_ratio8 of each kit with the box that guard_ring returns, run in tclsh.

Further tests edit built cells of the unpatched copy in a flat copy with the KLayout module. A square one ring width
on a side cut from a corner of the tap, implants, cuts and metals, or from the tap alone, must fail at that corner's
point, on one corner or on all four, while a square one grid step narrower passes. The mirrors' tap strips drawn on
to the ring must pass, and fail again with a 1 um gap in the ring or 2 um of it without contacts. Built pairs whose
gates carry the other type's implant must fail.

## MIM capacitance check

signoff does not simulate a MIM capacitor's value, so checks/mim_cap.py gives it by hand for the cells whose
capacitors are drawn as arrays of equal units. `python checks/mim_cap.py KIT NETLIST CELL` reads subcircuit CELL of a
flat schematic or extracted netlist and groups the kit's MIM instances by their two nodes, top plate first, into one
capacitor each. Every unit of a capacitor must have the same W and L, given in the kit's SPICE size unit (um on
SKY130, metres on SG13G2, the `unit` of layout/kit/KIT.tcl), and must lie within wmin, wmax, lmin and lmax of the
kit's Magic device generator. An instance with m= fails, since we repeat instances. The check prints a table of top,
bottom, unit count N, drawn and effective W and L, and the value N (Ca We Le + Cp 2 (We + Le)), and exits 1 with one
line on any failure.

Ca, Cp and the growth of W and L are read from the model files that the sizing's tt corner loads (Kit.models), after
the model's formula there has been found to have this form. Nothing is copied into the project.

| kit | device | Ca | Cp | We, Le | read from |
|---|---|---|---|---|---|
| SKY130 | sky130_fd_pr__cap_mim_m3_1 | sw_cap_mim_ca, 2 fF/um² | none | W, L + sw_cap_mim_dw (0.15 um) | combined/continuous/parameters_cap_nom.spice and models_capacitors.spice |
| SG13G2 | cap_cmim | CJ = cap_carea of section cap_typ, 1.5 fF/um² | CJSW of cmim_core, 0.04 fF/um | W, L | cornerCAP.lib and capacitors_mod.lib |

Note that the SKY130 tt section of combined/sky130.lib.spice takes the kit's continuous models, whose MIM has no
perimeter term. The older library under libs.tech/ngspice (camimc 2 fF/um², cpmimc 0.19 fF/um, m3_dw -0.025 um)
gives 206.58 fF for a 10 x 10 um unit where the loaded model gives 206.05 fF, and it is not what our simulations run.
The SG13G2 model also carries TC1 and TC2 about TNOM = 27 °C, which is the tt temperature, so its factor is 1.

The same module measures a capacitor for comparison. `measure` writes a deck with the kit's tt models that drives the
top port with 1 V AC at 1 MHz, holds the bottom port and every other port at 0 V, and returns |I(bottom)| / 2πf, the
capacitance between the plates without what either plate has to the other ports or the substrate. Wiring capacitance
between the plates in an extracted netlist does count. `to_substrate` sums the C lines of an extracted netlist
between one net and the substrate nets that it is given, and fails when the net or a substrate net is not in the cell.

tests/test_mim_cap.py runs the check on the netlists of tests/cases/mim_cap and on trees of the kit files in which one
file is missing or damaged. On one 10 x 10 um unit of each kit the AC measurement agrees with the hand value within
0.5 %, and on four units reads four times it. It then builds the test cells mim_cc and mim_ratio of both kits, runs
`signoff extract` on each, and requires the AC measurement on the extracted netlist to agree with the hand value of
every capacitor within 2 %. doc/primitives.md gives the figures.

## Sizing

`make sizing` sizes the op-amp core of both kits. It recomputes the hand analysis of section 2 of the reference
report, applies the design review's corrections, and then runs ngspice on netlist/KIT/opamp_core.spice at the five
corners of the locked limits, with the bias current fed from an ideal source scaled by the committed law
(sizing/law_KIT.toml, fractions of tt). Where the kit's bias block exists (netlist/KIT/bias.spice), the same rows
are then run on the core fed by that block, and the report gives the block's fractions beside the law. The SG13G2
core has cascode gate ports, which its kit-device generator (netlist/sg13g2/cascode_gates.spice) drives from
currents scaled by the same law. It writes doc/sizing_KIT.md, a generated report that names the commit it ran on,
and sizing/tolerance_KIT.csv, the largest step of the law at which every row holds, which the bias study reads.
`make attempts` runs the recorded sizing attempts of the SG13G2 core (sizing/attempts/) again into
doc/gain_sg13g2.md. `make sizing BIAS=ideal` leaves the runs on the bias block out.

Cc of both cores is drawn as four equal MIM units in parallel (xcc1 to xcc4, top plate on z), so that the layout can
place them as an array and the Cc-halved fault can remove two of them. The sizing reads a passive role, xcc or xrz,
either as one instance or as units ROLE1 to ROLEn, which must be numbered from 1 without a gap and share their nodes,
model and sizes. A role written both ways fails, as does a unit that breaks the rule, with the unit named. The bench
prints the value of every unit, and the study takes Cc as their sum and Rz as the units in parallel.

The loop gain is measured as the loop bench will measure it, with Tian's double-injection probe in the closed
follower (one AC run with the probe's voltage injected and one with its current), and the loop broken by a large
inductor at the inverting gate runs beside it at tt as a second simulation. The tracking window is swept in 1 mV
steps with tightened solver tolerances, and each end is swept again 20 mV either side with tighter ones, since a
one-point convergence glitch otherwise ends the window early. The report lists any end that the second sweep moved.

Runs of the code took the following times.

| run | cores | time |
|---|---|---|
| make sizing, SKY130 with its bias block (on a copy with M6 at 28 fingers, an exploration run) | 6 | 4.0 min |
| make sizing for SG13G2, make attempts and make bias-study, one after another, before the SG13G2 bias block existed | 8 | 4.5 min |
| make sizing BIAS=real for SG13G2 alone, on commit f8b2d3c | 8 | 4.6 min |
| make bias-study, both kits, on commit f8b2d3c (SG13G2's start-up transients take about 110 s a corner) | 8 | 2.3 min |
| make sizing, both kits with their bias blocks, on commit 17437ce (Cc as four units) | 4 | 12.2 min |

## Bias block and testbenches

Each kit's bias block (netlist/KIT/bias.spice) sums a PTAT loop and a Vgs/R loop into nbias, each loop with its own
start-up, and mirrors the sum to the spare output. The SG13G2 block also feeds the generators of the core's two
cascode gates, whose devices are those of netlist/sg13g2/cascode_gates.spice, from the same two loops.
netlist/KIT/opamp.spice joins the block to the core. `make bias-study` runs each block alone at the five corners and
at 0.9 and 1.1 VDD, the startup testbench at tt and at the cold corners, the PTAT hand check and each loop's step
response, and on SG13G2 the cascode gate voltages against the range that keeps the core's cascodes saturated. It
writes doc/bias_KIT.md, a generated report that names its commit (`make bias-study KIT=sg13g2` runs one kit).

The testbenches are xschem schematics under bench/KIT/, drawn with the kit's device symbols and the project's symbols
in xschem/ (bias.sym, bias_sg13g2.sym with the two cascode gate ports, and opamp.sym, each of which netlists to one
instance line, since signoff supplies the cells).
make netlists each into build/KIT/bench/NAME.spice with xschem in batch, and signoff runs those decks as the
[[bench]] entries of the kit's configuration.

| bench | cell | set-up | prints |
|---|---|---|---|
| startup | bias | supply ramps of 1 us and 1 ms from 0 V to VDD and then to 0.9 VDD, every node at 0 V, one fixed largest time step; nbias read through a kit-device mirror, each loop through a kit device on its PMOS gate, and on SG13G2 each cascode gate through a copy of its generator's device | started, and each reading after each ramp |
| supply | opamp | follower at Vcm with 10 pF, the spare output drawn from the supply | idd_ua, power_mw |

## Layout

| path | contents |
|---|---|
| layout/kit/sky130.tcl, layout/kit/sg13g2.tcl | Magic layer names, rules, contact stack, device models and finger convention of each kit |
| layout/lib/ | kit lookup, SPICE netlist reader, finger patterns |
| layout/prim/ | mos_row, pair_cc, mirror_array, guard_ring, route: one proc a file, all sourced by layout/build.tcl |
| layout/tests/ | test cell scripts, each drawing a pair or a mirror in its guard ring, sized from its schematic, and the mirrors' devices as plain rows for their area |
| layout/build.tcl | Magic batch driver that draws one cell and writes .mag and GDS |
| netlist/sky130/ | hand-written SPICE schematics of the test cells, the op-amp core, the bias block and the op-amp |
| netlist/sg13g2/ | the SG13G2 test cells, the op-amp core and its cascode gate generators, the bias block and the op-amp |
| bench/sky130/, bench/sg13g2/ | xschem testbenches |
| xschem/ | the project's xschem symbols and the xschemrc that make uses |
| sizing/ | the sizing script and the bias study (Python), the law and the recorded attempts of each kit |
| signoff/ | sign-off configurations, locked limits and the pending list |
| tools/cell_size.py | width, height and area of a GDS cell |
| tools/lvs_klayout.py | the SG13G2 kit's KLayout LVS deck on each cell, with the M-form copy of its netlist |
| checks/guard_ring.py | the guard-ring check on each cell's GDS |
| doc/ | design review table, the primitives with their least sizes and cell sizes, generated reports |
| tests/ | pytest tests of the Tcl libraries, the sizing script, the tools and the checks, with their cases and faults |

A cell is drawn by hand with, for example:

```sh
HOWLGEN_KIT=sky130 HOWLGEN_CELL=pair_cc_n HOWLGEN_SCRIPT=layout/tests/pair_cc.tcl HOWLGEN_OUT=build/sky130/pair_cc_n \
    magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/build.tcl
```

On SG13G2 the kit is sg13g2 and Magic takes the kit's $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc.

## Not done

What is not built yet is listed in signoff/pending with its reason. One planned part will not be built:

- An own KLayout check of the SG13G2 rules LU.b and the wide-metal spacings. signoff's drc runs the kit's full
  KLayout deck, which holds both rules, and the project writes no check that signoff makes.

## Tools and kits

| tool or kit | version used |
|---|---|
| Magic | 8.3.629 |
| netgen | 1.5.321 |
| KLayout | 0.30.8 (Python module 0.30.14 in .venv) |
| ngspice | 45 |
| xschem | 3.4.7 |
| Tcl | 8.6.16 |
| Python | 3.11, with numpy 2.4.6 and spicelib 1.6.4 |
| signoff | 1.6c |
| sky130A | as installed under $PDK_ROOT, which carries no version file |
| ihp-sg13g2 | 0.3.0, under $PDK_ROOT |
