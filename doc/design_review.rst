Design review table
===================

The design review of the architecture gives eleven findings (R1 to R11), made by reading the plan before any design
work. A second reading of the plan and the specification, filed later as an issue, added two cases (S1 and S2 below).
The review of the SKY130 core feasibility run and of the SKY130 sizing change adds R22 to R28, which the sizing
script covers. The reviews of the SG13G2 core plans add R13 to R15, R17 to R21 and R29, which the SG13G2 sizing
covers. The review of the bias block's plan adds R16 and R30 to R32, which the SKY130 bias study and startup
testbench cover. The review of the layout plan and of the landed cores adds R37, R38, R41 and R42, and the same
repair issue added two defects without a number there (S3, the set-up on a fresh machine, and S4, the two long
report writers). The SG13G2 kit file's work adds R33 and five defects found on the way (S5 to S9), the mirror array's work three more
(S10 to S12), and the SG13G2 bias block's work adds the row for R12 and three more (S13 to S15). A review of the
landed work, made by running the README's commands on a fresh clone, by a random draw of ring faults through the
guard-ring check, by reading the notes of three issues and by timing CI, adds R43 and R44 and five repairs (S16 to
S20). The MIM array's work adds four (S21 to S24).
Each finding is listed with its failing case, its severity, the fix or the reason for none, and what covers it. Where
the covering test or run does not exist yet, the row names its key in signoff/pending, so the gap is printed by every
CI run until it is closed.

Nothing in the second reading was simulated when it was filed. S1 is now run on the bias blocks of both kits by the startup
testbenches and their one-loop faults. S2 waits for the crossing study and stays listed as pending.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - R1
     - The falling slew was budgeted as I7/(CL + Cc). While d2 rises, M4 pushes the tail current through Cc into
       the output, so the output falls at (I7 - I_tail)/(CL + Cout). At the weakest corner with I7 = 195 uA and
       I_tail = 90 uA that gives 10 to 11 V/us against 15.
     - high
     - SR- is budgeted as the slower of (I7 - I_tail)/(CL + Cout) and I7/(CL + Cc + Cout), with Cc at its high
       corner, so I7 must exceed I_tail by 155 uA at the weakest corner.
     - the sizing report's three steps and its predicted-against-simulated table (SR- from the slew transient at
       every corner, the formula beside it); tests/test_sizing_hand.py checks both phases of the formula;
       spec:slew_fall is pending as ``howlgen:bench:sky130/slew``, ``howlgen:bench:sg13g2/slew`` and
       ``opamp_*:spec:slew_fall``
   * - R2
     - After R1 the SKY130 power budget no longer closed: 1.06 to 1.13 mW at the strongest corner with a 90 uA tail.
     - high
     - One spread, a strongest-to-weakest current ratio of at most 1.5. The tail is 66 uA at the weakest corner with
       a wider pair and Cc = 2.7 pF, for 0.88 mW at the strongest corner. SR+ is given up as a stretch row.
     - the SKY130 bias study's spread, 1.366 from ff_hot over ss_cold (make bias-study on de5bb0d, and in CI by
       tests/test_bias_study.py, which runs the whole study and expects no miss), and
       spec:power on the schematic, 0.827 mW at ff_hot with the bias block (signoff run on 7815ba9); the SG13G2
       block spreads 1.563 from ff_hot over ss_cold beside its law's 1.552, which R29 set as the bound in place of
       1.5 (make bias-study on f8b2d3c, in CI by tests/test_bias_study.py), and SG13G2 spec:power holds on the
       schematic (signoff run on 86e123a); spec:power on the drawn op-amps is pending as ``opamp_*:spec:power``
   * - R3
     - GBW was budgeted as gm1/(2 pi Cc) at typical, but the row measures the loop's unity-gain frequency, and
       ss_hot combines the 125 C gm loss, Cc high and the weakest current. A 35 MHz typical design gives 18 to 23 MHz
       there.
     - high
     - gm1/(2 pi Cc) of 29 MHz at the weakest corner with Cc high (42 to 45 MHz at tt). C1 enters the Rz formula,
       and the phase margin is checked again at ff_hot.
     - the sizing report (gm1 needed for 29 MHz with Cc high in step 2, the loop's unity-gain frequency and phase
       margin at every corner, gm1/(2 pi Cc) beside the loop gain at tt); tests/test_sizing_core.py holds every row
       at the five corners; spec:gbw and spec:phase_margin are pending as ``howlgen:bench:*/loop`` and
       ``opamp_*:spec:gbw``, ``opamp_*:spec:phase_margin``
   * - R4
     - The SG13G2 gain plan of long L and a cascoded sink tops out at 53 to 65 dB at ff_hot, against 70 dB.
     - high
     - A cascoded first stage is the second attempt, with its input window checked at ss_cold. Three attempts are
       recorded before the row may be called out of reach.
     - the SG13G2 core keeps a plain first stage and cascodes both devices of the second stage, and holds at least
       76.9 dB at the five corners in the SG13G2 sizing report; doc/gain_sg13g2.md records nine attempts (``make
       attempts``), each of which meets the DC gain; tests/test_sizing_core.py runs the committed core at the five
       corners in CI; spec:dc_gain on the drawn op-amp is pending as ``opamp_sg13g2:spec:dc_gain
   * - R5
     - The CI time budget covered 8 cores only. About 260 ngspice runs plus DRC, LVS and the fault copies come to
       about 110 min on 2 cores by estimate.
     - medium
     - The first full signoff run of each kit is timed on 8 and on 2 cores and the plan's table is replaced with the
       measured figures. Benches get shorter where needed, never fewer corners, samples or faults.
     - CI timing table; pending as ``howlgen:ci_timing``. The runs of this issue take seconds, since they hold only
       DRC, LVS and extraction of two small cells.
   * - R6
     - The swing bench could never show the low output level. With a gain of -1 about Vcm = 0.65 VDD and the source
       swept from 0 to VDD, the output stays above 0.3 VDD.
     - medium
     - The source is swept from 2 Vcm - VDD to 2 Vcm, so the output spans both rails while inn stays at Vcm.
     - spec:out_low and spec:out_high; pending as ``howlgen:bench:*/swing``, ``howlgen:stretch:*/out_low`` and
       ``howlgen:stretch:sky130/out_high``
   * - R7
     - The slew step left the follower's input window at ss_cold. On SKY130 at 0.9 VDD the step ran from 0.80 to
       1.30 V against a window of about 0.95 to 1.19 V, and on SG13G2 a step that fits is too small to show SR+.
     - medium
     - The sizing script computes the window at every corner, and Vcm and the 0.3 V step sit 50 mV inside it
       everywhere. SR+ on SG13G2 is recorded as not measurable by a follower step that fits.
     - the sizing report's window at every corner and at 0.9 VDD, tests/test_sizing_measure.py (window ends and
       the 49 and 50 mV step margins); the 0.9 VDD misses of both kits are pending as ``howlgen:window_0v9:*``,
       and spec:slew_rise as ``howlgen:stretch:*/slew_rise``
   * - R8
     - PSRR up to the unity-gain frequency cannot reach 60 dB in this topology. At that frequency |A| = 1 and Cc
       ties d2 to out, so PSRR is a few dB.
     - low
     - None possible in this topology. The row stays as specified and is recorded as out of reach by analysis, and
       the stretch row psrr_dc (PSRR at 10 Hz) is the figure a user compares.
     - spec:psrr and spec:psrr_dc; pending as ``howlgen:bench:*/psrr``, ``howlgen:stretch:*/psrr`` and
       ``howlgen:stretch:*/psrr_dc``
   * - R9
     - CI corners at 0.9 VDD nearly close the SKY130 input window, since pfet_01v8 has a high threshold. At ss,
       -40 C, 1.62 V and 45 uA, |Vgs3| is 1.16 to 1.33 V and the window is 0.06 to 0.23 V wide.
     - high
     - CI corners stay at the nominal supply, as the specification names them. The supply range is run in the
       crossing study, where a failing case is mended and kept as a row, or listed. M3 and M4 are sized wide.
     - the sizing report's 0.9 VDD table (load 48/0.5 um, every row run at 1.62 V), then make crossings and
       spec:saturation; pending as ``howlgen:window_0v9:sky130/*``, ``howlgen:crossings`` and
       ``opamp_*:spec:saturation``
   * - R10
     - The startup row compared the bias outputs with their own DC solution, which may be the dead state, after one
       fast ramp. With the start-up device removed, the zero-current state satisfies both, so started reads 1.
     - high
     - The row holds every bias output to at least half its typical current after a 1 us and a 1 ms ramp, and a
       fault that removes the start-up device must fail spec:startup.
     - spec:startup on the schematics of both kits at the five corners (bench/KIT/startup.sch, absolute floors of
       half the tt readings, ramps to VDD and to 0.9 VDD), and signoff's faults check, where startup_removed reads
       started = 0 at all five corners on SKY130 (signoff run on 7815ba9) and at ss_cold on SG13G2 (signoff run on
       86e123a, see S14); the drawn blocks are pending as ``opamp_*:spec:startup``
   * - R11
     - SG13G2 CMRR sits near 60 dB with these gm/gds. At tt the matched CMRR is about 60 dB at gm/gds of 45 and about
       57 dB with a 2 % mismatch, so the worst of 40 samples can fail.
     - high
     - Listed as a hard SG13G2 row. The sizing script computes CMRR from simulated gm/gds, and the tail gets a long or
       cascoded device.
     - the SG13G2 sizing report: CMRR at 10 Hz at the five corners (70.1 dB at worst) and 40 fixed-seed mismatch
       samples at tt (70.3 dB at worst), with CMRR from a nodal solution of gm, gmb and gds beside the AC result;
       tests/test_sizing_core.py checks that agreement within 3 dB in CI; spec:cmrr_mc on the drawn op-amp is
       pending as ``opamp_sg13g2:spec:cmrr_mc``
   * - S1
     - The reference sums a PTAT and a CTAT branch, each self-biased with its own zero-current state. If the
       start-up circuit senses only the summed current, it can switch off with the PTAT branch dead. The outputs
       then carry about 0.6 of typical, above the half-current floor, so started reads 1 while I7 - I_tail is about
       114 uA and SR- is near 11 V/us.
     - high
     - The startup bench must also require the PTAT and the CTAT branch current each to reach half its own typical
       value after both ramps, beside the existing test of the outputs. The SKY130 bench reads each loop through a
       kit PMOS on the loop's gate net (vpp, vpc), which the layout must label in its top cell. With the Vgs/R
       loop's start-up left out, the output still carries half its typical current (5.6 of 10.9 uA at tt in the
       exploration runs), so only the loop reading catches it.
     - signoff's faults check: startup_one_branch reads started = 0 at all five corners on the SKY130 schematic
       (signoff run on 7815ba9), and with the PTAT loop's start-up left out at ss_cold on the SG13G2 schematic
       (signoff run on 86e123a); tests/test_benches.py checks that each kit's bench probes only nets of its block.
       A fault that leaves out the SG13G2 Vgs/R loop's start-up alone is not caught (S14)
   * - S2
     - The crossings run only the shortest bench of each block. At SS, -40 C and 1.62 V on SKY130 the input window
       is about 0.88 to 1.21 V, so no Vcm fits the 0.3 V slew step with 50 mV at each end, yet the DC bench at
       Vcm = 1.1 V can pass. Slew, gain, GBW, phase margin and CMRR are never simulated within the stated supply
       range.
     - high
     - make crossings must run the op, loop, slew, cmrr and supply benches at every listed crossing. The sizing
       script now runs every row at 0.9 VDD at all five corners, and the SKY130 step misses there at ss_cold and
       ff_cold. The crossings are not built yet.
     - the sizing report's 0.9 VDD table; pending as ``howlgen:crossings`` and ``howlgen:window_0v9:*``
   * - R22
     - The tracking window was the range where dVout/dVin is at least 0.99, but a starving tail makes the slope rise
       above 1. The feasibility core read 0.02 to 1.505 V at tt one-sided and 0.50 to 1.305 V two-sided.
     - medium
     - The window is two-sided, 0.99 to 1.01, in 1 mV steps, and a step whose slope leaves that band ends it.
     - tests/test_sizing_measure.py (a slope of 1.02 or 0.98 on one step ends the window there, 1.01 and 0.99 still
       track) and the window column of the SKY130 sizing report
   * - R23
     - At 0.82 of tt at ss and 1.22 at ff, SR- missed at both slow corners within the power limit, and the first-phase
       formula is optimistic because M6 conducts while d2 rises.
     - high
     - The core is sized at a law written as a table of fractions of tt (sizing/law_sky130.toml), SR- is taken from
       the follower transient at every corner, and the formula stays a first estimate beside it.
     - the SKY130 sizing report (five-corner table, and SR- of the formula beside the transient at tt) and
       tests/test_sizing_core.py, which holds SR- and every other row at the five corners in CI
   * - R24
     - Vcm = 1.1 V did not fit the window at ss_cold at the nominal supply or at 0.9 VDD.
     - medium
     - Vcm is 0.91 V, and every row is run at 0.9 VDD at all five corners. At 1.62 V the step's top end misses its
       50 mV at ss_cold (2 mV outside) and ff_cold (10 mV outside), after eight recorded attempts.
     - the sizing report's 0.9 VDD table and its attempts; pending as ``howlgen:window_0v9:sky130/ss_cold`` and
       ``howlgen:window_0v9:sky130/ff_cold``
   * - R25
     - A lower Vcm costs SR- at ss_hot, since the tail enters triode at the step's low end.
     - high
     - The slew transient runs at the final Vcm, and the core was re-sized (smaller Cc, a narrower pair, more sink
       than tail current) so that SR- at ss_hot holds 10 % margin at Vcm 0.91 V.
     - the five-corner table of the SKY130 sizing report (SR- 16.52 V/us at ss_hot) and tests/test_sizing_core.py
   * - R26
     - "Summed 2.5 : 1" could be read two ways, which give different laws.
     - high
     - The law is a committed table of fractions of tt, read by the sizing script and printed at the head of its
       report.
     - sizing/law_sky130.toml, tests/test_sizing_inputs.py (a law without a corner, or with tt not 1, fails)
   * - R27
     - The bias block was to be accepted within 5 % of the law while the core's margins were narrower.
     - medium
     - The report gives a tolerance table, the largest step of 1 % to 5 % in each direction at each corner at which
       every row holds, and writes it to sizing/tolerance_sky130.csv for the bias study. The committed core holds
       5 % or more both ways at every corner.
     - tests/test_sizing_measure.py and tests/test_sizing_report.py (a row failing first at 3 % down gives 2 %, at
       2 % up gives 1 %), and the tolerance section of the SKY130 sizing report; the re-run on the real block is
       pending as ``howlgen:sizing:bias_real``
   * - R28
     - SKY130 power was budgeted at 1.8 V only.
     - medium
     - The report gives the supply current and power at 1.8 and 1.98 V at every corner.
     - the five-corner table of the SKY130 sizing report (0.969 mW at ff_hot at 1.98 V), then make crossings,
       pending as ``howlgen:crossings``
   * - R12
     - The SG13G2 core was to be sized at a spread of 0.82 to 1.22, while its bias block was free to choose any
       mix. A strong-inversion constant-gm reference spreads about 3.3 : 1 by a hand estimate, so 420 uA held at
       ss_cold becomes about 1,390 uA at ff_hot against 833 uA for 1 mW.
     - high
     - A PTAT loop and a Vgs/R loop, both going as 1/R. The core was re-sized at the law that such a kit-device
       reference gives (R29), and the block is held to that law within the core's tolerance at every corner.
     - the fractions and spread tables of doc/bias_sg13g2.md (make bias-study on f8b2d3c): output 0.825 to 1.290
       of tt, every fraction inside its band at 1.08, 1.2 and 1.32 V, in CI by tests/test_bias_study.py
   * - R13
     - Cascode gates could be fed by ideal voltages tuned per corner in the sizing runs, so the input window would
       open there and nowhere else.
     - high
     - Each cascode port of the SG13G2 core is driven by a kit-device diode (netlist/sg13g2/cascode_gates.spice) fed
       by a current that scales with the law, and those currents count in the bias block's supply current.
     - the SG13G2 sizing report's law table and window tables; on the bias block, which holds the generator's
       devices and feeds them from its own mirrors, the same report's section on the bias block (make sizing
       BIAS=real on f8b2d3c) and the gate voltages in doc/bias_sg13g2.md, 53 mV at least inside the range that
       keeps the cascodes saturated at Vcm (make bias-study on f8b2d3c); tests/test_sizing_core.py runs the same
       benches on the ideal reference and on the block, and tests/test_sizing_inputs.py checks that the block's
       generator devices equal netlist/sg13g2/cascode_gates.spice
   * - R14
     - The SG13G2 CMRR was judged matched only, while the row holds in each of 40 mismatch samples.
     - high
     - The sizing runs 40 fixed-seed mismatch samples at tt on both kits.
     - the SG13G2 sizing report's mismatch section (70.3 dB at worst); spec:cmrr_mc pending as
       ``opamp_sg13g2:spec:cmrr_mc``
   * - R15
     - The SG13G2 core was to be judged with a 0.2 V slew step while the slew bench uses 0.3 V.
     - medium
     - One step, the bench's 0.3 V, with both ends 50 mV inside the tracking window at every corner.
     - the SG13G2 sizing report's window table (73 mV at least at 1.2 V); tests/test_sizing_measure.py checks the
       50 mV rule; spec:slew_fall pending as ``opamp_sg13g2:spec:slew_fall``
   * - R17
     - One reference feeds the tail and M7, so a bias law scales gm1 and gm6 together and barely moves the phase
       margin at ff_cold.
     - high
     - The phase margin at ff_cold is set in the core: M6 and its cascode at L = 0.3 um cut C1, the load at 20/0.3
       puts the mirror pole above 1 GHz, p3 = 1/(2 pi Rz C1) lies about 5 times over the crossing, and Rz places
       the zero near it. The law then sets the unity-gain frequency at ss_hot.
     - the SG13G2 sizing report (PM 67.2 deg at ff_cold by the probe of R41, mirror pole 1175 MHz there, and
       67.4 deg on the bias block, make sizing on f8b2d3c) and doc/gain_sg13g2.md (attempts 4 to 8)
   * - R18
     - Wider M3 and M4 lower the mirror pole and cost phase margin at ff_cold.
     - high
     - The load was not widened for CMRR. The mirror pole and the ff_cold phase margin are printed beside the CMRR
       of every attempt. On this kit the matched CMRR is set mostly by the balance of the two drains, |Vgs6| -
       |Vgs3|, which the load's width moves, so the load is sized for that balance at a short L.
     - doc/gain_sg13g2.md (mirror pole, PM and CMRR of each attempt) and the SG13G2 sizing report
   * - R19
     - The saturated range and the tracking window went by one name, and nothing checked that Vcm sits inside both.
     - medium
     - Two named figures. The saturated range is computed from the operating point, output stage and its cascodes
       included, and checked within 30 mV against the DC sweep point where the first device reaches vds = vdsat.
       Vcm sits inside it, and the step 50 mV inside the tracking window, at every corner.
     - both sizing reports' window tables; tests/test_sizing_core.py checks the 30 mV agreement at the five corners
       of both kits; tests/test_sizing_report.py and tests/test_sizing_measure.py check the limits
   * - R20
     - The SG13G2 bias work judged the 0.82 to 1.22 band, and the core's power counted the bias as a flat 60 uA.
     - medium
     - The SG13G2 sizing report writes one table of fractions of tt, one law for every current, the gate currents
       included. The bias block is counted from the law file (45 uA at tt) and scaled with the law, at 1.2 and
       1.32 V.
     - the SG13G2 sizing report's law table and its power columns (0.861 mW at ff_hot, 0.947 mW at 1.32 V), and
       on the bias block, which draws 44.3 uA at tt against the 45 uA counted, 0.865 mW at ff_hot and 0.966 mW at
       1.32 V (make sizing BIAS=real on f8b2d3c); the fractions table of doc/bias_sg13g2.md (make bias-study on
       f8b2d3c)
   * - R21
     - The SG13G2 tracking window closes at 0.9 VDD.
     - medium
     - The window at 1.08 V is computed at all five corners. At ss_hot and ff_hot the step's top end lies 4 and
       27 mV inside it, against 50 mV; four recorded attempts did not close it, since ss_hot's window needs Vcm at
       or under 0.514 V and ss_cold's at or over 0.550 V.
     - the SG13G2 sizing report's 0.9 VDD table and attempts; pending as ``howlgen:window_0v9:sg13g2/ss_hot`` and
       ``howlgen:window_0v9:sg13g2/ff_hot``
   * - R29
     - The SG13G2 core's law cannot be made by a kit-device PTAT plus Vgs/R reference within the core's tolerance.
     - high
     - The core is sized at the reference's own fractions (1.076, 0.825, 0.957, 1.280), the gate currents fall to
       5 uA each, and the tolerance table gives every corner 5 % or more in both directions.
     - the SG13G2 sizing report's law and tolerance tables and sizing/tolerance_sg13g2.csv; the block's output
       at 1.078, 0.825, 0.957 and 1.290 of tt, every fraction inside its band at 1.08, 1.2 and 1.32 V
       (doc/bias_sg13g2.md, make bias-study on f8b2d3c, in CI by tests/test_bias_study.py); every core row on
       the block at the five corners, with 12.4 % of PM at ff_cold and 13.5 % of power at ff_hot at worst, and
       69.0 dB at worst over 40 mismatch samples (make sizing BIAS=real on f8b2d3c, in CI by
       tests/test_sizing_core.py); the SG13G2 layout is pending as ``howlgen:cell:sg13g2/bias``
   * - R16
     - The PTAT hand value was written n Vt ln(K)/R1, which holds only with each bulk on its own source. With the
       bulk on vss, K = 8 and R1 = 100 kOhm, the current was 11 % under n Vt ln(K)/R1 and 29 % over Vt ln(K)/R1.
     - medium
     - The hand value is Vt ln(K)/R1 with the wide device's bulk on vss, and I_PTAT R1 / T must stay within 10 %
       over the five corners.
     - the SKY130 bias study (make bias-study on de5bb0d): at tt the current through R1 is 1.411 times Vt ln(K)/R1 (K =
       8, R1 = 27.3 kOhm from a second simulation of the resistor, 1.0 to 1.5 required), and I_PTAT R1 / T runs from 247
       to 266 uV/K, a spread of 7.4 %; tests/test_bias_study.py checks the formula against numbers worked by hand and
       the ratio on the committed block
   * - R30
     - The start-up faults may not be catchable, and the startup reading depended on the time step.
     - medium
     - The startup testbench fixes its largest time step at 20 ns and integrates by Gear's method, because with
       the trapezoidal rule an ammeter's current after a start from 0 V carried an error of up to a quarter that
       decayed over milliseconds while no node moved. Without their start-ups the SKY130 loops stay dead at tt and
       at both cold corners. At 125 C the PTAT loop comes up by itself, and after the 1 ms ramp the Vgs/R loop
       too, but the Vgs/R loop stays dead after the 1 us ramp, so both faults are caught at every corner.
     - signoff's faults check: startup_removed and startup_one_branch each read started = 0 at all five corners
       on SKY130 (signoff run on 7815ba9) and at ss_cold on SG13G2 (signoff run on 86e123a); tests/test_benches.py
       checks the fixed step and Gear on both kits (S13, S14)
   * - R31
     - Mirror ratios made by scaling the width land in different model bins on SKY130: a 4/1 and an 8/1
       pfet_01v8 as a 1 : 2 mirror gave 1.63.
     - high
     - Every ratio, in the bias block, the core and the mirror array, is made of repeated unit devices of one W and
       one L.
     - the branch table of the SKY130 bias study on de5bb0d (pfet units of 4/2, nfet units of 10/2, the PTAT pair at 1 :
       8 units, every group of one size) and the core's mirror at 1 : 6 : 29 units of 10/2; signoff's lvs on the
       mirror test cells of both kits (mirror_ratio8, and mirror_bias at the cores' 1 : 6 : 29 units of 10/2 um and
       2 : 10 : 72 units of 8/4 um), which extract every unit at its unit size and match each device at its full
       width, and the fault mirror_unit_lost, a unit cut from its drain track, which lvs must fail
   * - R32
     - The Vgs/R loop with a PMOS diode stacked over the NMOS has no headroom at ss_cold, and the level shift that
       fixes it made the loop ring.
     - medium
     - On SKY130 the stack needs |Vgs| of the PMOS diode (1.37 V at 2.5 uA at ss_cold) plus Vgs of the NMOS
       (0.69 V), more than 1.8 V. MPd's gate is driven through an nfet follower from its drain instead. That loop
       rang (58 % overshoot for a 50 nA step at tt with a 10/10 nfet on y), and at 0.9 VDD without a capacitor it
       ran as a relaxation oscillator. Two 10/10 nfet capacitors on d slow the path that feeds y back in phase.
     - the SKY130 bias study's step table (make bias-study on de5bb0d): overshoot 0.0 % (PTAT) and 0.2 to 0.7 % (Vgs/R)
       at the five corners, with the transient's final change within 0.05 % of two DC operating points, run in CI by
       tests/test_bias_study.py; the SG13G2 study's step table (make bias-study on f8b2d3c): 0.0 % (PTAT) and 0.2 to
       0.4 % (Vgs/R), with no level shift and no capacitor, also in CI by tests/test_bias_study.py
   * - R37
     - pair_cc left out the contact of every diffusion region on the bulk's net, and nothing else tied it. The
       core's load drawn by pair_cc (pfet_01v8 8/0.5 um, six fingers a side, sources and bulk on vdd) was Magic DRC
       clean, but signoff's lvs failed on it: 12 pfets in the layout against 2, 9 nets against 3, and the sources
       on floating nets. An NMOS pair with its sources on vss failed the same way. The test cells gave the source a
       port of its own, so no cell drew the case.
     - high
     - Where the bulk is a terminal of the pair, every diffusion region on it (dummy islands included) gets a via
       onto the net's m2 track, and the net's m1 risers run on to the edge of the pair's box, where the ring's metal
       starts. pair_cc_n and pair_cc_p are drawn exactly as before, shape for shape on every layer. mos_row,
       guard_ring and route leave no other region untied; a mirror array built on mos_row must tie its own.
     - signoff's drc, lvs and pex on the test cells pair_cc_load (the core's load) and pair_cc_sink (sources on
       vss) of both kits; the SKY130 ones fail lvs on the old generator
   * - R38
     - The netlist reader took m as the finger count and ignored ng, which is how the SG13G2 netlists give
       fingers, and it skipped .include. SG13G2 xm1 (w=80u ng=10) read as one 80 um finger, the pair's rows were
       refused ("finger count must be even, not 1"), and netlist/sky130/opamp.spice stopped at "'opamp_core' is
       not a device of kit sky130". LVS compares total W, so it would not see a wrong finger count.
     - medium
     - Each kit file names its convention (``fingers m`` on SKY130, W a finger; ``fingers ng`` on SG13G2, W the
       total), and the reader returns a finger's W and the finger count under both, refusing nf, mult or ng where
       the convention has no place for them. It follows .include relative to the including file and refuses a
       missing file, a cycle and a subcircuit defined twice. layout/kit/sg13g2.tcl holds the devices, unit, grid
       and convention only.
     - tests/test_netlist.py reads back the finger count and total W of every transistor of both cores, the SKY130
       bias block and the SG13G2 cascode gate generator against an independent parse of each line, and reads the
       SKY130 top netlist; 35 of its 81 new cases fail on the old reader; signoff's lvs on the SG13G2 test cells,
       whose fingers the generator takes from ng
   * - R41
     - The sizing decks broke the follower's loop with a large inductor and injected at the inverting gate, which
       takes M1's gate off the output node and drops the signal that runs backwards through the pair, so the loop
       figures read high. On the SG13G2 core at its law the closed-loop probe reads 1.16 deg and 2.0 % lower at tt
       (77.05 deg and 43.71 MHz against 78.21 deg and 44.60 MHz) and 0.92 to 1.29 deg and 1.2 to 2.6 % lower over
       the five corners; on SKY130 0.10 to 0.19 deg and 0.3 to 0.5 % lower.
     - medium
     - The bench deck measures the loop gain with Tian's double-injection probe in the closed follower, as the
       loop bench will, T = (Tv Ti - 1)/(Tv + Ti + 2) from one run with the probe's voltage injected and one with
       its current. The inductor loop runs at tt as a second simulation, and the probe must lie at most 1.5 deg and
       3 % under it and 0.2 deg and 0.5 % over it. Every row still holds on both kits. The SKY130 phase margin at
       ff_cold falls from 66.1 to 65.9 deg, 9.9 % over its limit against the 10 % we aim for. Exploration runs of
       the five corners showed that no single change gives that 0.1 % back without taking it from another row:
       a shorter Rz (8.0 to 8.2 um) took SR- at ss_hot under 16.5 V/us, a 30th sink unit with it took the power at
       ff_hot to 0.903 mW, a larger M6 lowered the phase margin, and a smaller one (28 fingers) gave 66.7 deg but
       moved the 0.9 VDD window down by 9 mV, so that tt missed its step margin and CMRR at ff_cold and 1.62 V fell
       to 60.4 dB. The core stays as it is.
     - tests/test_sizing_loop.py runs the probe on a two-stage circuit of ideal elements with a loaded input and
       matches the closed form within 1e-6 and 1e-4 deg, while the inductor reads that loop 6 dB high;
       tests/test_sizing_measure.py checks the probe's formula and its garbled inputs; tests/test_sizing_core.py
       holds the probe and the inductor loop within the limits at tt on both cores; the sizing reports and
       doc/gain_sg13g2.md from make sizing and make attempts on 735eedf; then spec:gbw and spec:phase_margin,
       pending as ``howlgen:bench:*/loop``
   * - R42
     - A one-point convergence glitch in the tracking window's DC sweep ended the window early. On the SKY130
       bias block at ss_cold and 1.8 V the slope read 1.0045 and then 0.989 at 1.211 and 1.212 V, so the report
       gave the top end as 1.212 V (step margin 152 mV), where the same core on the ideal reference gave 1.269 V.
       The same cause had moved the ideal-reference top end at ss_hot from 1.433 to 1.418 V in an earlier change,
       which the review table then recorded as the shunts' effect.
     - medium
     - With the default reltol of 1e-3 a node may settle anywhere within about a millivolt, while a slope of
       0.99 to 1.01 on a 1 mV step needs the output to about 10 uV. The window sweep now runs at reltol 1e-4 and
       vntol 10 nV, and each end is swept again 20 mV either side in 1 mV steps at reltol 1e-6, vntol 1 nV and
       abstol 1e-14. An end is confirmed where the second sweep leaves the band within two steps of it and takes
       its value. Where the second sweep tracks on, the first end is reported as a glitch and the end moves to
       where the second sweep leaves the band, with at most three second sweeps an end before the case fails.
       No point is skipped. The bias block's top end at ss_cold is now 1.271 V (step margin 211 mV), and the ideal
       reference's at ss_hot 1.435 V; every end of both kits was confirmed at the first second sweep.
     - tests/test_sizing_measure.py: a single-point glitch that the second sweep does not see is reported and the
       window moves on, a real edge one step wide is confirmed, ends moved by one, two and three steps, and garbled
       sweeps fail; tests/test_sizing_core.py expects no glitch on either core or on the bias block, and the bias
       block's top end at ss_cold within 2 mV of 1.271 V; the sizing reports from make sizing on 735eedf
   * - S3
     - On a fresh clone with no .venv, ``make`` and then ``make test`` failed at once, since only .ci/run made .venv
       and the machine's python3 has no pytest or spicelib (it has numpy).
     - medium
     - make installs requirements.txt into .venv before every target that runs Python, again whenever
       requirements.txt is newer than the last install, and .ci/run calls ``make test`` with no set-up of its own.
     - tests/test_makefile.py runs ``make -n`` on a copy without .venv for test, sizing, attempts and bias-study,
       and checks that an install newer than requirements.txt is kept; six of its eight cases fail on the old
       Makefile; .ci/run on a fresh clone
   * - S4
     - The sizing report and the bias study each built a whole report in one function of 240 and 170 lines.
     - low
     - One function a section of each report, which write() joins in order. On the inputs captured from real runs
       of both kits and of the bias study, and on inputs changed to reach every miss and note, the old and new
       writers gave the same text, line for line.
     - tests/test_sizing_report.py holds the sizing report's sections once each and in order, with and without the
       bias block
   * - R33
     - `make lvs-klayout` as first planned would have passed a mismatch and never matched the project's netlists.
       A probe of the kit's deck on a Magic-painted NMOS and PMOS showed that KLayout exits 0 on "Netlists don't
       match" (a schematic W of 3u against a 2u layout), reads X lines of kit devices as empty black boxes, takes
       relative paths from the GDS file's folder, and fails on fully shorted dummies listed in the schematic.
     - high
     - tools/lvs_klayout.py passes a cell only on the deck's match line in the log of its own emptied run folder
       with exit status 0, and fails on the mismatch line, both lines, no verdict, an empty or missing log, a
       non-zero exit and a missing layout or netlist. It feeds the deck an M-form copy of the netlist with its
       includes inlined and every path absolute. The pair cells list no dummies, and every drawn dummy sits wholly
       on the bulk rail. The deck compares total W and L after merging fingers, so like signoff's lvs it does not
       see a wrong ng (R38). rppd and cap_cmim X lines are not yet converted, which the op-amp will need.
     - tests/test_lvs_klayout.py changes one width of pair_cc_small's netlist in a copy and expects
       `make lvs-klayout` to fail, and checks the copy writer and the verdict reader on their garbled and missing
       inputs; the stage ``make lvs-klayout`` of ``make test`` on all five SG13G2 test cells
   * - S5
     - route.tcl painted a via's metal 1 with no enclosure across its direction, and pair_cc drew every m1 riser one
       via wide. That is true of SKY130, whose via1 in Magic carries its whole side enclosure, but SG13G2's Magic
       DRC section asks for 5 nm of metal 1 round the via1 on every side (V1.c less M2.c), so a SKY130 fact sat in
       two primitives. Found by reading both kits' DRC sections before the SG13G2 kit file was written.
     - medium
     - The kit files give the side enclosures (via1.m1.enc, via1.m2.enc; 0 on SKY130, 5 nm and 0 on SG13G2), and
       a wire that covers a via is route::via1_wire wide. The SKY130 cells are drawn as before, shape for shape on
       every layer in a KLayout comparison of each layer's merged region.
     - signoff's drc on the SG13G2 test cells; tests/test_least_sizes.py fails the drawing when the kit file lacks
       either rule
   * - S6
     - A gate riser from its pad to a gate track on the first track is a metal 1 island of its own. On SKY130 it
       met the least m1 area by 0.2 % (0.0832 against 0.083 um2). On SG13G2 it was 0.21 by 0.29 um (0.061 um2),
       and signoff's drc failed M1.d (0.09 um2) on all five SG13G2 cells, 2 to 10 times each.
     - medium
     - The riser runs on past its track until it meets the kit's m1.area, and the pair's box takes it in, so the
       ring keeps its distance. SKY130 risers already meet it and are unchanged.
     - signoff's drc on the SG13G2 test cells
   * - S7
     - At L = 0.13 um on SG13G2 the first gate track's vias, which reach 15 nm further than the gate pad, came
       within 0.171 um of the corners of the neighbouring straps, under the 0.18 um of M1.b. The row's gap is set
       from the pad alone. signoff's drc failed pair_cc_small with 12 such corners; the longer cells passed, since
       their straps lie far from the gates.
     - medium
     - The first gate track moves up where its vias' metal 1 would come closer than the m1 spacing to the straps'
       top. On SKY130 the track already clears them and does not move.
     - signoff's drc on pair_cc_small of SG13G2, at the least L
   * - S8
     - The size checks compared floating-point sums exactly, so a pair drawn at exactly the least width (1.15 um
       written as such) was refused as 1.150 um being under 1.150 um. The netlist reader's snap to the grid hid
       it on SG13G2, but a SKY130 finger W is taken as written.
     - low
     - Every size check allows 1e-9 um of rounding (kit::under).
     - tests/test_least_sizes.py draws a pair at exactly the least size on both kits and refuses one 5 nm under
   * - S9
     - With HOWLGEN_CELL unset, layout/build.tcl's error handler read the same unset variable, so Magic printed
       "Error parsing" and exited 0. make caught the missing GDS only through its own test of the output file.
     - low
     - The handler names the cell only where the variable exists.
     - tests/test_least_sizes.py runs the build without a cell and with the kit nokit, and expects exit status 1
       and the message
   * - S10
     - The first mirror array put its rows in one ring and nothing else. On the core mirrors signoff's drc failed
       latch-up, 12 places of SKY130 LU.2 (N-diffusion further than 15 um from a p-tap) in the 1 : 6 : 29 array and
       6 of SG13G2 LU.b (20 um) in the 2 : 10 : 72 array, all near the arrays' centres. The small 1 : 8 arrays
       passed.
     - high
     - A tap strip with contacts and metal 1 lies between each two rows of the array, tied on m2 to the bulk's
       risers, so that no unit lies further from a tap than a row's height.
     - signoff's drc on mirror_bias of both kits
   * - S11
     - A mirror on shared diffusion cannot put every device's centroid on the centre when two devices have an odd
       unit count, as the SKY130 core's 1 : 6 : 29 does. With a common source every drain region is shared by two
       units of one device, so an odd count leaves a unit at a row end or a diffusion break, and an image through
       the centre holds only one odd device.
     - medium
     - Each unit stands on an island of its own, so that slots form an even grid, and a second odd device takes a
       triple of slots whose centroid is the centre. The fewest-unit odd device takes the centre slot.
     - tests/test_mirror_array.py: exact centroids of the slots for one, two and three odd devices in both orders,
       and from the painted poly of the three mirror cells of each kit
   * - S12
     - Extraction cannot see a guard ring that is open, missing or of the wrong tap type, so signoff's drc and lvs
       pass a pair or a mirror whose ring has a gap or is not there at all. The plan's own check for it was not
       written.
     - medium
     - checks/guard_ring.py reads each cell's GDS and requires every gate in the hole of one closed ring of tap
       diffusion of the right type, every metal of the contact stack closed over it, and no stretch of the ring
       without cuts longer than two of their pitches. make guard-ring runs it on every pair and mirror cell of both
       kits, and make test runs it as a stage.
     - tests/test_guard_ring.py: a gap one grid step wide, a ring with its metal broken or missing, the wrong tap
       type, a ring short of one gate, a ring split by a tap strip, cut stretches at and just past the limit along
       a side and round a corner, two cells in both orders with only the second faulty, a missing, garbled or
       two-topped GDS, the ring box against the generator's; the faults guard_ring_missing (pair_cc_n) and
       guard_ring_broken (pair_cc_sink, mirror_ratio8, mirror_pmos) on both kits; the ``== guard ring`` stage of
       make test
   * - S13
     - ngspice's ``reset`` drops an ``option method=gear`` given in the control section, so the SKY130 startup
       bench integrated every run after the first by the trapezoidal rule. At tt and 0.9 VDD the ctat reading after
       the 1 us ramp was 2.305 uA against 2.237 uA from a Gear run, with the node voltages the same.
     - medium
     - Both kits' startup benches give Gear as a ``.option method=gear`` card, which survives ``reset``. The fast
       and slow readings at 0.9 VDD now agree within 0.05 %.
     - tests/test_benches.py checks the card on both kits; the start-up tables of doc/bias_sky130.md and
       doc/bias_sg13g2.md (make bias-study on f8b2d3c)
   * - S14
     - At the specification's corners, all at the nominal supply, the SG13G2 loops start without their start-ups,
       so no bench at those corners catches a start-up fault. The PTAT loop stays dead only at ss_cold after the
       1 us ramp to 0.9 VDD (0.005 uA through its probe), and the Vgs/R loop starts by itself at every corner at
       0.9 and 1.0 VDD.
     - high
     - The supply range is nominal +-10 %, so both kits' startup benches ramp to 0.9 VDD as well, after both ramps
       to VDD, and started needs every reading of all four runs over its floor. The SG13G2 one-loop fault leaves
       out the PTAT loop's start-up. A fault that leaves out the Vgs/R loop's start-up alone cannot be caught at
       any corner or supply that we ran, and is not planted; that start-up stays in the block against process
       and mismatch that the corners do not cover, and the block is not weakened so that a fault would be caught.
     - signoff's faults check on the SG13G2 schematic: startup_removed and startup_one_branch read started = 0 at
       ss_cold (signoff run on 86e123a); tests/test_benches.py checks the low-supply ramps of both kits
   * - S15
     - At ss_hot and ff_hot the vdsat of xm7 and xm7c add up to 0.43 and 0.45 V, more than the low end of the slew
       step with its 50 mV margin (0.36 V at Vcm 0.56 V), so no vbnc keeps both saturated over the whole step. A
       gate range judged over the step's span is empty there.
     - low
     - None needed in the core. The saturation row judges the core at Vcm, and the tracking window, a slope of
       0.99 to 1.01, still holds the step's low end there with 119 mV (ss_hot) and 345 mV (ff_hot) to spare on
       the bias block, since the loop gain covers a cascode in triode at the step's end. The bias study judges each gate voltage against the
       range that keeps the cascodes saturated at Vcm, and the window on the block's own gates is judged by the
       sizing runs.
     - the cascode gates section of doc/bias_sg13g2.md and the window table of the SG13G2 sizing report's section
       on the bias block (make bias-study and make sizing BIAS=real on f8b2d3c); tests/test_bias_study.py checks
       the range's formula against numbers worked by hand and against a gate sweep at tt within 15 mV
   * - R43
     - The guard-ring check merged each ring layer so that shapes touching at a single point joined, so a ring
       whose corner was cut out read as closed, while Magic's extraction joins nothing at a point. A random draw of
       40 ring faults over the built pair and mirror cells of both kits caught 34 of the 39 real ones, and the five
       that passed were corners cut out: a square one ring width on a side removed from the tap, implant, contacts
       and metals (one corner passed on sg13g2/pair_cc_n and sky130/pair_cc_load, all four on sky130/pair_cc_small,
       sky130/pair_cc_load and sg13g2/mirror_bias), or from the tap alone.
     - high
     - Each ring layer is merged with pieces that touch only at a point kept apart, and each such point is named in
       the message (``tap open at the point (-1.865, -0.795) um``). The search for where a ring opens bridges those
       points first, since no closing step can join them.
     - tests/test_guard_ring.py cuts the corner from built cells of both kits in a flat copy: one corner of every
       layer, all four corners, the tap's corner alone, and a notch one grid step short of the ring width, which
       passes; 18 of the 20 new cases fail on the old check, and the other two are the passing notches; the
       ``== guard ring`` stage of make test on all 16 built cells
   * - R44
     - On SG13G2 the check took a gate's type from the n-well alone, so a PMOS whose pSD was removed passed as a
       PMOS, and an NMOS painted with pSD passed as an NMOS.
     - medium
     - A gate's type comes from its implant and its well together on both kits. A gate whose implant and well
       disagree fails with their count and the place of the lowest such gate, and a gate only partly under its
       implant fails too.
     - tests/test_guard_ring.py: both kits, gates with the other implant in small cells and in the built pair_cc_n
       and pair_cc_p, the first disagreeing gate in both orders, an implant ending on a gate's edge (passes) and one
       grid step inside it (fails); 15 of the 18 new cases fail on the old check
   * - S16
     - Since the set-up repair (S3) the Makefile's first target was ``venv``, so ``make`` on a fresh clone made
       .venv and stopped, and a second ``make`` had nothing to do. ``make test`` still built, since it depends on
       all, which is why CI stayed green. Found by running the README's commands on a fresh clone.
     - medium
     - all is the default goal.
     - tests/test_makefile.py runs ``make -n`` in a copy without build/ or .venv and expects the Magic run of each
       of the 22 cells and the xschem run of every bench, with no venv step; it fails on the old Makefile
   * - S17
     - The guard-ring check wanted one hole that holds every gate, so a sound sky130/mirror_ratio8 whose inner tap
       strips were drawn on to the ring failed with "10 of 15 gates lie outside", and so did the mirrors of both
       kits drawn that way. No test held the case of a gate that straddles the n-well's edge, which the check
       already failed.
     - medium
     - A tap polygon with several holes is one ring when its outer edge closes round every gate, each hole holds
       whole the diffusion of the devices whose gates it holds, and each metal and cut level closes round every
       gate as well. A passing ring of several holes says how many.
     - tests/test_guard_ring.py: small cells of both kits whose strip joins the ring between devices pass, and fail
       with a gap in the tap or the top metal, a wrong tap type or a cut gap just past the limit; the built mirrors
       of both kits with their strips drawn on to the ring pass, and fail with a 1 um gap or 2 um without contacts;
       a gate across the well's edge fails and a gate on it passes, on each kit; 26 of the 30 new cases fail on the
       old check, the four well-edge cases passing on both
   * - S18
     - The netlist reader did not compare a subcircuit instance's node count with its ports, so a line that dropped
       or added a node was read with its nets shifted onto the wrong ports.
     - medium
     - The kit files give each device's ports, taken from the kit's model files, and the reader counts every
       instance of the cell and of the subcircuits below it against the ports of its kit device or subcircuit. The
       message names the instance, the subcircuit and both counts.
     - tests/test_netlist.py: a node too few and one too many on a transistor, a resistor and a capacitor of both
       kits (m and ng conventions), on our own subcircuit, through an .include and one level below the cell;
       tests/test_kit.py compares each kit file's ports with the kit's model files; 33 of the new and changed cases
       fail on the old reader
   * - S19
     - CI used one core for most of its run. On a fresh clone on 8 cores .ci/run took 20 minutes, of which pytest
       ran its 943 cases one after another in 10 minutes, and the two signoff runs and the KLayout LVS followed each
       other.
     - medium
     - pytest runs across the cores with pytest-xdist, each worker building what its tests need in its own copy of
       the project, and the tests that share a costly sizing fixture go to one worker (--dist loadgroup). The
       KLayout LVS runs beside pytest. The two signoff runs stay in turn, since each plants its faults in a copy of
       the project with its build/ folder, which takes in the other run's build/signoff/NAME/ while that run writes
       it (seen in /var/tmp/signoff-*/ during a run).
     - tests/test_makefile.py runs make test with stand-ins that fail unless pytest and the LVS run together and
       each signoff run runs alone, and expects every stage printed whole in a fixed order and the failure of any
       stage to fail make test; .ci/run on a fresh clone at 8bbc117 took 10.9 min on 8 cores (pytest 3.1 min) and
       26.2 min on 2 (pytest 11.7 min)
   * - S20
     - sizing/bias.py, at 1,317 lines the largest file of the project, read the block and its loop file, wrote the
       decks, ran them, judged the results and wrote the report.
     - low
     - The study is the package sizing/bias, a module a concern: inputs (the block, its loop file and the
       tolerance table), decks, runs (the ngspice runs and reading their output back), figures (the hand formulas
       and the quantities taken from the runs), judgement, report, and the constants that several of them use.
       The code was moved, not rewritten, and ``python -m sizing.bias`` and make bias-study run as before.
     - make bias-study on the old code (0bdc2ef) and on the split (f38f097) gave both kits' reports identical but
       for their commit line; the 303 cases of tests/test_bias_study.py, test_sizing_inputs.py,
       test_sizing_report.py and test_sizing_core.py passed on both without a change
   * - S21
     - Magic's SKY130 extraction counts met4 over met3 at 84 aF/um2 even where the MIM lies between them, since its
       MIM plane comes after the metals in the extraction order, although the MIM's top plate there is on met4's
       own net. The first mim_cc, each unit contacted over its whole plate as the kit's own device generator draws
       it, read 84.1 fF between z and out in signoff's extraction, 4.6 % of Cc, which the 2 % comparison of the
       hand value with the extracted netlist cannot take.
     - medium
     - A unit's top contact is a strip along its edge, an eighth of L high and at least the upper metal's least
       width. The extraction then adds about 1 % on SKY130 (SG13G2's adds 0.6 % either way). The kit, signoff and
       the extracted netlist that later runs use are left as they are.
     - tests/test_mim_cap.py compares the hand value of each capacitor of mim_cc and mim_ratio on both kits with an
       AC run on the netlist that ``signoff extract`` writes, within 2 %
   * - S22
     - The KLayout LVS deck takes an X line for an empty black box, and make lvs-klayout wrote only transistors as
       M lines, so a cap_cmim was never compared by the kit's deck (listed as pending since the SG13G2 kit file).
     - medium
     - The M-form copy writes every cap_cmim as a C line, top plate first, with its node count checked, and make
       lvs-klayout judges the SG13G2 MIM test cells. rppd stays an X line and its pending row stays.
     - tests/test_lvs_klayout.py: the C line, a cap_cmim with three nodes refused, and mim_ratio with one unit more
       on its smaller capacitor failing the deck; make lvs-klayout matched all ten SG13G2 cells
   * - S23
     - The SKY130 MIM figures first taken for a hand calculation (camimc 2 fF/um2, cpmimc 0.19 fF/um, W less
       0.025 um, from libs.tech/ngspice) are not the model that our tt corner loads, which is the continuous model
       of libs.tech/combined (2 fF/um2 on W and L each grown by 0.15 um, with no perimeter term). A 10 x 10 um
       unit reads 206.58 fF by the first and 206.045 fF in ngspice. The Cc units were chosen by the first, which
       puts the four-unit total 0.07 % under the old Cc by the second instead of 0.02 % over.
     - low
     - checks/mim_cap.py reads the files that the sizing's tt corner includes, after checking that they are
       included and that the model's formula is the one it computes.
     - tests/test_mim_cap.py: the hand value against an AC run of the kit's own device at 10 x 10 um, and four
       units at four times it, within 0.5 % on each kit
   * - S24
     - Four units have twice the edge of one 30 x 30 um device, and the SKY130 continuous model grows W and L by
       0.245 um at ss and 0.055 um at ff against 0.15 um at tt, so the units move Cc by +0.56 % at ss and -0.70 %
       at ff against the one device. On the sizing bench the phase margin at ff_cold fell from 65.95 to 65.64 deg
       (9.9 to 9.4 % over the limit), the worst SR- from 16.52 to 16.48 V/us (10.1 to 9.8 %) and the worst
       unity-gain frequency's margin from 20.2 to 19.9 %. No SG13G2 figure moved by 0.5 %.
     - low
     - No size was changed. Every row holds at the five corners, and a larger unit would buy phase margin at
       ff_cold with SR- at ss, since the two pull Cc in opposite senses. The two margins under the 10 % that we aim
       for are written here, and the crossing study and the core's runs after extraction will show where they go.
     - doc/sizing_sky130.md and doc/sizing_sg13g2.md from make sizing on 17437ce, against the reports made on 735eedf
       (SKY130) and f8b2d3c (SG13G2)
   * - S25
     - On SKY130, CMRR fails 60 dB at some Vcm inside the saturated range, and two crossings fail power and
       saturation.
     - high
     - The SKY130 sizing report now specifies Vcm = 0.91 V alone, and pending names both crossings.
     - tests/test_sizing_report.py; ``howlgen:crossings``

Sizing of the SKY130 core
-------------------------

The feasibility core of the sizing work (pair 60/1, load 60/1, M6 210/0.5, units of 5/1 at 1 : 7 : 32, Cc 3.07 pF,
Vcm 0.95 V) was rebuilt from its published sizes and run through the sizing benches before anything was changed.
Those runs used the code of sizing/ on a copy of the netlist and were not committed. At tt they gave 78.1 dB,
53.2 MHz, 75.8 deg, 18.60 V/us, 75.0 dB and 443 uA, each within one unit of the last digit given for the
feasibility run. At the other corners the gain agreed within 0.1 dB, the unity-gain frequency within 0.2 MHz, the
phase margin within 0.1 deg, SR- within 0.05 V/us, the supply current to the microampere and the CMRR within 0.5 dB.
The worst CMRR over 40 mismatch samples was 71.7 dB at tt (71.6 given) and 70.4 dB at ss_hot (69.9 given), the
latter probably because the runs draw from other seeds. Three figures differ for a reason we can name. The power at
ff_hot at 1.98 V reads 1.070 mW against 1.085 mW, because these benches count the 50 uA of bias branches as ideal
sources that do not grow with the supply. The two-sided window at ss_cold starts at 0.406 V against 0.305 V, while its
top end (1.266 V) and the whole window at 1.62 V (0.570 to 1.055 V) agree, so the low end was probably read with
another slope rule there. With Vcm at 0.85 V the same core fell at 14.85 V/us at ss_hot, against 14.87 V/us in R25.

That core held every row, but with 3 % of SR- at ss_hot, 2.7 % of power at ff_hot (0.973 mW) and no room at 1.62 V.
The committed core meets the rows with 10 % of margin because SR- of a follower step here is set by how fast d2
rises. The tail current charges Cc at I_tail/Cc, so a smaller Cc (1.82 pF) lets d2 rise and cut M6 off sooner. A
narrower pair (20/1) keeps gm1, and with it the unity-gain frequency, from rising with it, which keeps the phase
margin. The sink carries more than the tail (1 : 6 : 29, 290 uA against 60 uA at tt), and the total at tt falls from
443 to 402 uA. The load at L = 0.5 um and M6 at 315/0.5 lower |Vgs3| and |Vgs6|, which raises the window's top end,
and mirror units of 10/2 hold the loop gain. The committed core's figures were first made by `make sizing` on commit
ed95273, and the SKY130 sizing report now stands on commit 5ebb7ac. Its code for both kits (Gear integration, the
shunts, the new tables) moved three SKY130 figures and no row: SR- at ff_cold from 22.61 to 22.60 V/us, and the top
end of the tracking window at ss_hot from 1.433 to 1.418 V at 1.8 V and from 1.227 to 1.224 V at 1.62 V. We took
that for the shunts' effect, but both were convergence glitches of the sweep (R42), and the confirmed ends are
1.435 and 1.227 V. The figures of the other attempts come from exploration runs of the same benches,
listed in that report's attempts table.

The report now stands on `make sizing` on 735eedf, with the loop gain from the closed-loop probe (R41) and the
windows from the confirmed sweep (R42). The phase margin at ff_cold reads 65.9 deg, 9.9 % over its limit, so it is
the one row under the 10 % we aim for. R41 gives the changes that were tried.

Sizing of the SG13G2 core
-------------------------

The feasibility core c3 (pair 80/2, load 24/0.6, M6 and its cascode 240/0.4, M7 640/4 with an 80/0.5 cascode,
units of 8/4 at 1 : 5 : 40, Cc 2.8 pF, Rz rppd 1/4) was rebuilt from its published sizes, with every device in
8 um fingers and both cascode gates fed with 12.5 uA into the diodes of the second feasibility rebuild, and run at
its own law. It is attempt 1 of doc/gain_sg13g2.md. Against the second rebuild it gave UGF 25.8 MHz at ss_hot
(25.8 given), SR- 15.55 V/us at ss_cold (15.6), PM 62.0 deg at ff_cold (61.9) and a worst mismatch CMRR of 72.9 dB
at tt (72.8). Power at ff_hot is 0.928 mW against 0.984 mW, because we count the whole bias block as 60 uA at tt
with the gate currents inside it, as the bias block's own limit reads, while the feasibility run counted both gate
currents on top of 60 uA. The first feasibility table is not reproduced at tt (UGF 35.5 MHz and PM 71.6 deg here,
38.7 MHz and 73.6 deg given). That run did not say how its cascode gates were driven, and we did not find the cause.

At the fractions of tt that a kit-device reference gives (1.076, 0.825, 0.957, 1.280), c3 kept every row but with
under 5 % at four of them (attempt 2). The committed core gets its margin from the phase at ff_cold. M6 and its
cascode at L = 0.3 um cut the capacitance at d2 from about 660 to 435 fF, which lifts p2, and a longer Rz (1/5.5)
puts the left-half-plane zero near the crossing, which raises the unity-gain frequency at ss_hot as well. Cc fell to
2.5 pF and the sink to 36 units (450 uA at tt), which gives SR- and power their margin. The gate currents fell from
12.5 to 5 uA each, so the bias block is counted as 45 uA at tt: the feasibility block's 31 uA without its gate
drivers, the two gate currents, and 4 uA to spare.

The CMRR of this first stage depends on the balance of its two drains more than on any one device. d1 sits at
VDD - |Vgs3| and d2 at VDD - |Vgs6|, and where d2 sits 15 to 30 mV below d1, M4 copies a little more current than M2
draws, which cancels most of the common-mode current. Shortening M6 and the load moved that balance and took the
least CMRR over the corners from 72.4 to 62.2 dB (attempt 5), and a smaller sink took it from 67.3 to 61.2 dB
(attempt 7). The load at 20/0.3 holds |Vgs6| - |Vgs3| at 16 to
20 mV at the five corners and keeps its mirror pole above 1 GHz, so the worst of 40 mismatch samples is 70.3 dB and
PM at ff_cold was 68.2 deg with the inductor loop. The closed-loop probe of R41 reads it at 67.2 deg. The sizing report now computes CMRR by a nodal solution of the first stage from each
device's gm, gmb and gds, which matches the CMRR bench within 0.05 dB at tt on both kits, and keeps the gds5/(2 gm3)
formula beside it.

Two things in the runs needed a change of the benches. With the trapezoidal rule, the SG13G2 slew copy at ss_cold
rang at the numerical noise level once settled and cut the time step to 23 ps, so one corner took 7.5 minutes. The
bench deck now integrates with Gear's method, which moved no figure of c3 at the five corners by more than one unit
of its last printed digit (SR- at ff_hot from 26.48 to 26.47 V/us). Some SG13G2 cores also gave a singular first
iteration at the node between Rz and Cc, which ngspice recovered from by gmin stepping with a warning that the runs
count as a failure. A shunt of 1 TOhm on every node of every sizing deck removes it.

At 1.08 V the step's top end lies 4 mV inside the tracking window at ss_hot and 27 mV at ff_hot, against 50 mV.
The window there runs from 0.311 to 0.714 V at ss_hot and from 0.350 to 0.806 V at ss_cold, so ss_hot needs Vcm at
or under 0.514 V and ss_cold at or over 0.550 V. Four recorded attempts (a lower Vcm, two vbpc generators and a wider
M6 cascode) did not close the gap, and both cases stay listed. Power at 1.32 V is 0.947 mW at worst.

The committed core's figures were first made by `make sizing` on commit 5ebb7ac, and the report and the attempts now
stand on `make sizing` and `make attempts` on 735eedf (doc/sizing_sg13g2.md, doc/gain_sg13g2.md). The probe of R41
lowered every phase margin by about 1 deg and every unity-gain frequency by 1 to 3 %, and moved no other figure.
Attempt 2 keeps 0.2 % of UGF at ss_hot (25.04 MHz) and 0.9 deg of PM at ff_cold.

Bias block of SKY130
--------------------

We did not rebuild the feasibility run's cells alone, since its netlists were not given. Our loops use the same kit
devices where the issue names them (units of 10/2, K = 8, the wide device's bulk on vss, one 10/2 nfet across R2),
and their own branch currents compare with its cells as follows (doc/bias_sky130.md). The PTAT loop gives 1.112,
0.745, 0.951 and 1.414 of tt at ss_hot, ss_cold, ff_cold and ff_hot, against 1.104, 0.753, 0.955 and 1.394 given,
and its ΔVgs is 1.41 times Vt ln K at tt, inside the 1.36 to 1.44 given. The Vgs/R loop gives 0.758, 1.038, 1.250
and 0.910, against 0.774, 1.025, 1.238 and 0.934. Our loops run with real mirrors rather than equal currents found by
a sweep, and our Vgs/R loop is not the feasibility run's, whose level shift was not described, so the two differ by
up to 0.024 of tt.

The stacked Vgs/R loop does not fit, as that run found. At ss_cold a 4/2 PMOS diode takes 1.37 V at 2.5 uA and the
NMOS 0.69 V, more than 1.8 V together. MPd's gate is driven from its drain through an nfet follower, so its drain
sits one nfet Vgs above the gate, and the loop then rang, as R32 records, until the capacitance went on d.

In exploration runs of the committed block with every start-up device left out, neither loop started at tt or at the
cold corners, at 1.62 or 1.8 V. At 125 C the PTAT loop came up by itself after both ramps, and the Vgs/R loop after
the 1 ms ramp, where the feasibility run saw no loop start at any corner. We did not find which leakage starts them.
Both faults are still caught at every corner, since the Vgs/R loop stays dead after the 1 us ramp. The feasibility
block's pull-up carried 2.4 % of its loop at tt. Ours is a chain of ten 0.42/20 pfets whose gates sit on the loop's
own NMOS gate, so the pull-up weakens as the loop comes up. It carries 0.23 % (PTAT) and 0.32 % (Vgs/R) of the
loop's branch at tt, and at most 1.44 % at ff_hot and 1.98 V.

With two units of each loop in the output and a PTAT share of one half (about 2.5 uA a unit), the output was 0.940,
0.888, 1.097 and 1.168 of tt. That is on the safe side of the law everywhere but ss_cold (0.1 % under), with 1 % left
to the band at ff_hot. The feasibility run found a share of 0.42 to 0.46 safe, and ours sits higher because our Vgs/R
cell falls further at ff_hot. We chose a share of 0.555 (R1 26.5 um, R2 265 um, 2.78 uA of PTAT and 2.20 uA of Vgs/R
current a unit at tt), which gives 0.958, 0.874, 1.082 and 1.194 and keeps the output at least 1.9 % inside the band
at 1.8 V, and inside it at 1.62 and 1.98 V. ss_cold now lies 1.7 % under the law, which the core's tolerance covers.
On the block SR- is 16.75 V/us at ss_cold, and every row holds with 10 % or more except the DC gain, whose margin in
dB (+4.2 dB at ff_hot) is the core's own.

The block draws 32.8 uA at tt with the spare output, against 31.7 uA for the feasibility block and 50 uA allowed, and
its output spreads 1.366 from ff_hot to ss_cold. The spare output reads 10.8 uA at tt, 8 % over its nominal 10 uA,
because the bench holds its drain at VDD, far above the diode it copies. Its fraction at ff_hot and 1.62 V (1.154)
lies just under the core's band. The study marks it but does not count it as a miss, since the band is the core's
and the spare output feeds another block.

The block's figures are from `make bias-study` on commit de5bb0d (doc/bias_sky130.md), the core's rows on the block
from `make sizing` on de5bb0d (doc/sizing_sky130.md), and the startup and power items from `signoff run` on 7815ba9.

Bias block of SG13G2
--------------------

We rebuilt the feasibility run's two cells from the sizes the issue gives (MN1 17.52/4 with two fingers, MN2 24
times that with its bulk on vss, R1 rppd 1 x 194.4 um, PMOS mirrors 8/4; MN3 3.75/4 over R2 rppd 1 x 623 um with an
8/4 follower and a PMOS diode on its drain) and summed their branch currents by hand in its mix of 8.81 uA PTAT and
3.69 uA Vgs/R at tt. These were scratch runs with the kit models and were not committed. The sum gave 1.078, 0.826,
0.953 and 1.278 of tt at ss_hot, ss_cold, ff_cold and ff_hot, against 1.076, 0.825, 0.957 and 1.280 given, and
-1.4 % and +1.3 % for 10 % of supply against -1.7 % and +1.5 %. Our sum leaves out the output mirror's own vds, which
accounts for the last few tenths of a percent. The PTAT cell's ΔVgs was 1.33 times Ut ln 24 at tt, inside the 1.24
to 1.45 given. Its loop carried 2.18 uA a branch, so the issue's 8.81 uA was the output's PTAT share through about
four units of mirror, not the loop's own current.

Our block keeps those cells at the same current densities and scales them to units of mirror. Every PMOS is a 4/4
unit, each loop branch is two units (1.74 uA PTAT, 1.47 uA Vgs/R at tt), and nbias takes ten PTAT and five Vgs/R
units, 12.49 uA. The same mix in smaller counts feeds the vbnc generator and an NMOS diode (four and two units, 5 uA
each), and that diode's 8/4 units sink 5 uA from the vbpc generator and 10 uA from ibias_out. The spare output has a
cascode on vbnc, since with its drain at VDD and no cascode it read 12.6 uA instead of 10. The block draws 44.3 uA
at tt against the 45 uA that the core's power budget counts and 56.2 uA for the feasibility block, whose cascode
drivers took 12.5 uA each. The output gives 1.078, 0.825, 0.957 and 1.290 of tt, at most 0.8 % from the law (ff_hot)
and inside the core's 5 % band at 1.08, 1.2 and 1.32 V, so the mix needed no second attempt.

Each start-up is a chain of eight 0.15/100 PMOS pull-ups on the loop's NMOS gate, a 4/4 detector and a 1/4
injector. A single 0.15/100 pull-up carried up to 8.6 % of its branch (ff_cold, 1.32 V), and the chain carries at
most 0.94 %. Without start-ups the block started at every corner at 1.2 V and, at 1.08 V, everywhere but ss_cold
after the 1 us ramp, where the PTAT loop stayed dead, as in the feasibility run. S14 gives what this means for the
faults. Both loops settle without overshoot worth the name (0.4 % at most) and need no capacitor or level shift.

The block's figures are from `make bias-study` on commit f8b2d3c (doc/bias_sg13g2.md), the core's rows on the block
from `make sizing BIAS=real` on f8b2d3c (doc/sizing_sg13g2.md), and the startup and power items and both start-up
faults from `signoff run` on 86e123a.

Findings on the primitives
--------------------------

The pair's dummies first shared diffusion with the outer drains, so that each had its drain and source on a drain
net and its gate on the rail. Such a dummy is an off transistor from the drain to itself, and signoff's LVS counts it
as a device, since it drops only dummies whose gate, drain and source are one net. The generator now gives a dummy
its own diffusion island wherever its neighbour's net is not the rail, and straps the island's regions to its gate,
which is tied to the ring. The drains no longer carry dummy capacitance. Each device still has two fingers at a row end
(A in the upper row, B in the lower), so the diffusion-edge effect is shared equally. The signoff lvs items of
pair_cc_n and pair_cc_p cover this.

The plan's metal-spacing fault is planted now that the primitives exist. tests/faults/riser_spacing.patch steps the
pair's m1 risers 0.03 um closer than the kit's m1 spacing, and signoff's faults check requires drc to fail on
pair_cc_n with it applied, on each kit (m1.2 on SKY130, M1.b on SG13G2). The guard ring's two faults, a ring left
out and a gap cut in one side, are caught by checks/guard_ring.py in tests/test_guard_ring.py on both kits (S12).
