Design review table
===================

The design review of the architecture gives eleven findings (R1 to R11), made by reading the plan before any design
work. A second reading of the plan and the specification, filed later as an issue, added two cases (S1 and S2 below).
Each finding is listed with its failing case, its severity, the fix or the reason for none, and what covers it. Where
the covering test or run does not exist yet, the row names its key in signoff/pending, so the gap is printed by every
CI run until it is closed.

Nothing in the second reading was simulated, and neither case could be run here because the bias block, the
benches and the crossing study are not built yet. Both are therefore written into the plan's rules for those parts
and listed as pending.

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
     - bias bench spread figure and spec:power; pending as ``howlgen:bias_spread`` and ``opamp_*:spec:power``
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
     - spec:dc_gain on SG13G2 and the attempt records; pending as ``opamp_sg13g2:spec:dc_gain`` and
       ``howlgen:sg13g2_gain_attempts``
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
       the 49 and 50 mV step margins); the 0.9 VDD misses are pending as ``howlgen:window_0v9:sky130/*``, the
       SG13G2 report as ``howlgen:sizing:sg13g2``, and spec:slew_rise as ``howlgen:stretch:*/slew_rise``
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
     - spec:startup and its fault; pending as ``opamp_*:spec:startup``, ``howlgen:bench:*/startup`` and
       ``howlgen:fault:startup_removed``
   * - R11
     - SG13G2 CMRR sits near 60 dB with these gm/gds. At tt the matched CMRR is about 60 dB at gm/gds of 45 and about
       57 dB with a 2 % mismatch, so the worst of 40 samples can fail.
     - high
     - Listed as a hard SG13G2 row. The sizing script computes CMRR from simulated gm/gds, and the tail gets a long or
       cascoded device.
     - spec:cmrr_mc on SG13G2; pending as ``opamp_sg13g2:spec:cmrr_mc`` and ``howlgen:sizing``
   * - S1
     - The reference sums a PTAT and a CTAT branch, each self-biased with its own zero-current state. If the
       start-up circuit senses only the summed current, it can switch off with the PTAT branch dead. The outputs
       then carry about 0.6 of typical, above the half-current floor, so started reads 1 while I7 - I_tail is about
       114 uA and SR- is near 11 V/us.
     - high
     - The startup bench must also require the PTAT and the CTAT branch current each to reach half its own typical
       value after both ramps, beside the existing test of the outputs. Not built yet, since the bias block and its
       bench do not exist.
     - pending as ``howlgen:startup_branches`` and ``howlgen:bench:*/startup``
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
pair_cc_n with it applied. The fault of the guard ring waits for its own check (``howlgen:fault:guard_ring_broken``).
