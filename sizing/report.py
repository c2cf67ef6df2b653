"""The sizing report (Markdown) and the tolerance table (CSV) of one kit."""

from . import hand, measure, spice, study
from .kits import SizingError

ROW_NAMES = {
    "gain_db": "loop gain at 1 Hz (dB)", "ugf_mhz": "unity-gain frequency (MHz)", "pm_deg": "phase margin (deg)",
    "sr_fall": "SR- (V/us)", "cmrr_db": "CMRR at 10 Hz (dB)", "sat_margin_mv": "least vds - vdsat (mV)",
    "power_mw": "power (mW)", "vcm_saturated": "Vcm inside the saturated range",
    "step_fits": "the step's ends 50 mV inside the tracking window",
}
# relative error of a step-3 prediction beside its simulation that the report accepts without comment
AGREEMENT = 0.15
# second simulations that must agree: CMRR from gm and gds at tt, and the saturated range at every corner
CMRR_AGREEMENT_DB = 3.0
SATURATED_AGREEMENT_V = 0.030
# The probe's phase margin in deg and unity-gain frequency as a fraction, less the inductor loop's at tt, least and
# greatest. The inductor drops the inverting gate's load on the output and reads high, by up to 1.3 deg and 2.6 % on
# SG13G2 over the five corners, so the probe may lie that far under it but above it only by numerical noise.
LOOP_PM_AGREEMENT_DEG = (-1.5, 0.2)
LOOP_UGF_AGREEMENT = (-0.03, 0.005)
# What the report says of the input common mode beyond the chosen Vcm, for a kit that has something to say; {cmrr}
# is the specification's CMRR limit in dB
VCM_NOTES = {
    "sky130": "Every row is met at this Vcm. CMRR falls on both sides of it and fails {cmrr:g} dB at some corners in "
              "the upper part of the saturated range, so no other input common mode is specified.",
}


def _number(value, digits=1):
    return f"{value:.{digits}f}"


def _table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def _mark(ok):
    return "" if ok else " (miss)"


def first_failing(figures, bounds):
    return [name for name, (_, ok) in study.rows(figures, bounds).items() if not ok]


def tolerance(corners, results, bounds):
    """{(corner, direction): (largest step, rows failing at the next step)}."""
    found = {}
    for corner in corners:
        for direction in ("down", "up"):
            holds = {step: study.holds(results[f"{corner.name}_{direction}{step}"], bounds) for step in study.STEPS}
            largest = measure.tolerance(holds)
            failing = (first_failing(results[f"{corner.name}_{direction}{largest + 1}"], bounds)
                       if largest < len(study.STEPS) else [])
            found[(corner.name, direction)] = (largest, failing)
    return found


def saturated_difference(figures):
    """Largest distance in V between the saturated range from the operating point and from the DC sweep."""
    predicted = figures["predicted"]
    low, high = figures["saturated"][:2]
    return max(abs(predicted["sat_low"] - low), abs(predicted["sat_high"] - high))


def loop_differences(figures):
    """The probe's phase margin in deg and unity-gain frequency as a fraction, less those of the inductor loop."""
    if "inductor" not in figures:
        raise SizingError("the case has no inductor loop to compare the probe with")
    broken = figures["inductor"]
    return figures["pm_deg"] - broken["pm_deg"], figures["ugf_mhz"] / broken["ugf_mhz"] - 1


def disagreements(corners, results):
    """Second simulations that disagree: CMRR and the inductor loop at tt, and the saturated range at each corner at
    the nominal supply."""
    found = []
    tt = results["tt"]
    difference = tt["predicted"]["cmrr_db"] - tt["cmrr_db"]
    if abs(difference) > CMRR_AGREEMENT_DB:
        found.append(f"tt: CMRR from gm and gds lies {difference:+.1f} dB from the CMRR bench")
    pm, ugf = loop_differences(tt)
    if not LOOP_PM_AGREEMENT_DEG[0] <= pm <= LOOP_PM_AGREEMENT_DEG[1]:
        found.append(f"tt: the probe's phase margin lies {pm:+.2f} deg from the inductor loop's")
    if not LOOP_UGF_AGREEMENT[0] <= ugf <= LOOP_UGF_AGREEMENT[1]:
        found.append(f"tt: the probe's unity-gain frequency lies {ugf * 100:+.2f} % from the inductor loop's")
    for corner in corners:
        difference = saturated_difference(results[corner.name])
        if difference > SATURATED_AGREEMENT_V:
            found.append(f"{corner.name}: the saturated range from the operating point lies {difference * 1e3:.0f} mV "
                         "from the DC sweep")
    return found


def second_lines(results, real=None):
    """The report's lines on the inductor loop at tt and on the second sweeps about the ends of every window."""
    tt = results["tt"]
    pm, ugf = loop_differences(tt)
    lines = [f"The loop broken by a large inductor at the inverting gate reads {tt['inductor']['pm_deg']:.2f} deg and "
             f"{tt['inductor']['ugf_mhz']:.2f} MHz at tt, against the probe's {tt['pm_deg']:.2f} deg and "
             f"{tt['ugf_mhz']:.2f} MHz ({pm:+.2f} deg and {ugf * 100:+.2f} %). The probe may lie up to "
             f"{-LOOP_PM_AGREEMENT_DEG[0]:g} deg and {-LOOP_UGF_AGREEMENT[0] * 100:g} % under the inductor loop, which "
             f"drops the gate's load on the output, and at most {LOOP_PM_AGREEMENT_DEG[1]:g} deg and "
             f"{LOOP_UGF_AGREEMENT[1] * 100:g} % above it.", ""]
    glitches = []
    cases = [("", results)] + ([("on the bias block, ", real[0])] if real is not None else [])
    for label, found in cases:
        for figures in found.values():
            for side, first, end in figures.get("window_glitches", []):
                name = "top" if side == "high" else "bottom"
                glitches.append(f"- {label}{figures['corner']} at {figures['vdd']:.2f} V, {figures['fraction']:.3f} "
                                f"of tt: the window's {name} end lies at {first:.3f} V in the first sweep and at "
                                f"{end:.3f} V in the second, so the first sweep's end was a convergence glitch.")
    lines.append(f"Every end of every tracking window is swept again {measure.CONFIRM_SPAN_V * 1e3:.0f} mV either side "
                 "in 1 mV steps with tighter solver tolerances. An end is confirmed where the second sweep leaves the "
                 f"band within {measure.CONFIRM_STEPS} steps of it, and takes the second sweep's value. "
                 + ("Every end was confirmed." if not glitches else "The ends that were not:"))
    return lines + [""] + (glitches + [""] if glitches else [])


def misses(corners, results, samples, bounds, check_second=True):
    """Every row that fails at a corner, at the nominal supply and at 0.9 and 1.1 VDD, every failing sample, and
    every second simulation that disagrees."""
    found = disagreements(corners, results) if check_second else []
    for corner in corners:
        for key in (corner.name, f"{corner.name}_low_supply", f"{corner.name}_high_supply"):
            figures = results[key]
            for name in first_failing(figures, bounds):
                found.append(f"{corner.name} at {figures['vdd']:.2f} V: {ROW_NAMES[name]}")
    limit = bounds["cmrr_db"][1]
    failing = sorted(seed for seed, value in samples.items() if value < limit)
    if failing:
        found.append(f"CMRR under {limit:g} dB in mismatch samples {', '.join(map(str, failing))}")
    return found


def _worst_rows(corners, results, bounds):
    """The table of each binding row at its worst corner, with its margin in % or, for dB and mV rows, in its unit."""
    rows = []
    for name, (sense, limit) in bounds.items():
        corner, value = measure.worst({c.name: results[c.name][name] for c in corners}, sense)
        ok = value >= limit if sense == "min" else value <= limit
        if name.endswith("_db") or limit == 0:
            margin = f"{value - limit:+.1f} {'dB' if name.endswith('_db') else 'mV'}"
        else:
            margin = f"{(value - limit) / limit * 100 * (1 if sense == 'min' else -1):.1f} %"
        rows.append([ROW_NAMES[name], f"{sense} {limit:g}", corner, f"{value:.3f}", margin, "holds" if ok else "miss"])
    return _table(["row", "limit", "worst corner", "value", "margin", ""], rows)


def band(fraction, found, corner):
    """The range of the law at CORNER over which every row held, from the tolerance table FOUND."""
    return measure.band(fraction, found[(corner, "down")][0], found[(corner, "up")][0])


def block_fractions(corners, results):
    """{corner: the reference current into nbias as a fraction of its tt value}, on the bias block."""
    names = [corner.name for corner in corners]
    return measure.fractions({name: results[name]["reference_ua"] for name in names}, names)


def real_misses(corners, setup, real, found, bounds):
    """Every row that fails on the bias block, every failing sample, and every fraction outside its band."""
    results, samples = real
    fractions = block_fractions(corners, results)
    lines = []
    for corner in corners:
        low, high = band(setup.law[corner.name], found, corner.name)
        if not low <= fractions[corner.name] <= high:
            lines.append(f"on the bias block, {corner.name}: the reference at {fractions[corner.name]:.3f} of tt lies "
                         f"outside the band {low:.3f} to {high:.3f}")
    for line in misses(corners, results, samples, bounds, check_second=False):
        lines.append(f"on the bias block, {line}")
    return lines


def _real_section(kit, corners, setup, real, found, bounds):
    results, samples = real
    fractions = block_fractions(corners, results)
    lines = ["## On the bias block", "",
             f"The same benches run on the core fed by its bias block (netlist/{kit.name}/bias.spice) in place of "
             "the ideal reference. The block's spare output sinks from the bench's supply, so the supply current is "
             "the whole op-amp's. The fraction is the current into the core's nbias diode over its value at tt, and "
             "the band is the range of the law over which every row held in the tolerance table above.", ""]
    rows = []
    for corner in corners:
        f = results[corner.name]
        high = results[corner.name + "_high_supply"]
        low, top = band(setup.law[corner.name], found, corner.name)
        inside = low <= fractions[corner.name] <= top
        rows.append([corner.name, f"{setup.law[corner.name]:.3f}", f"{low:.3f} to {top:.3f}",
                     f"{fractions[corner.name]:.3f}{_mark(inside)}", _number(f["reference_ua"], 2),
                     _number(f["gain_db"]), _number(f["ugf_mhz"]), _number(f["pm_deg"]), _number(f["sr_fall"], 2),
                     _number(f["cmrr_db"]), f"{f['sat_margin_mv']:.0f} ({f['sat_device']})", _number(f["idd_ua"], 0),
                     f"{f['power_mw']:.3f}", f"{high['power_mw']:.3f}"])
    lines += [_table(["corner", "law", "band", "block's fraction", "reference uA", "gain dB", "UGF MHz", "PM deg",
                      "SR- V/us", "CMRR dB", "least vds - vdsat mV", f"supply uA at {kit.vdd:g} V",
                      f"power mW at {kit.vdd:g} V", f"power mW at {1.1 * kit.vdd:.2f} V"], rows), ""]
    lines += ["Each binding row at its worst corner on the bias block:", "", _worst_rows(corners, results, bounds), ""]
    rows = []
    for corner in corners:
        f = results[corner.name]
        w = results[f"{corner.name}_low_supply"]
        rows.append([corner.name, f"{f['window'][0]:.3f} to {f['window'][1]:.3f}",
                     "{:.0f} / {:.0f}".format(*(margin * 1e3 for margin in f["step_margins"])),
                     f"{w['window'][0]:.3f} to {w['window'][1]:.3f}",
                     "{:.0f} / {:.0f}".format(*(margin * 1e3 for margin in w["step_margins"])),
                     _number(w["sr_fall"], 2), _number(w["gain_db"]), _number(w["cmrr_db"])])
    lines += [f"The tracking window at {kit.vdd:g} V and, with the rows run again, at {0.9 * kit.vdd:.2f} V:", "",
              _table(["corner", f"window at {kit.vdd:g} V", "step margins mV", f"window at {0.9 * kit.vdd:.2f} V",
                      "step margins mV", "SR- V/us", "gain dB", "CMRR dB"], rows), ""]
    lines += [_mismatch_sentence(samples, bounds, "on the bias block, whose devices take their mismatch too"), ""]
    return lines


def _opening(kit, stamp):
    title = {"sky130": "SKY130", "sg13g2": "SG13G2"}[kit.name]
    return [f"# {title} op-amp core sizing", "",
            f"Generated by `make sizing` on commit {stamp}. Edit the core netlist "
            f"(netlist/{kit.name}/opamp_core.spice) or the law (sizing/law_{kit.name}.toml) and run it again, "
            "rather than editing this file.", ""]


def _law_section(kit, corners, setup, steps):
    tail_ratio, sink_ratio = steps["ratios"]
    gates = ""
    if setup.gates:
        gates = (" Each cascode gate port is driven by its kit-device generator (netlist/"
                 f"{kit.name}/cascode_gates.spice), fed by an ideal current that scales by the same fraction.")
    lines = ["## Target law", "",
             "Every bias current of the core takes the same fraction of its tt value at each corner. The runs feed "
             f"nbias from an ideal source of {setup.iref_ua:g} uA at tt scaled by this fraction.{gates} The supply "
             f"current counts {setup.bias_ua:g} uA at tt for the whole bias block (the reference, the spare output "
             "and any gate currents included), scaled the same way.", ""]
    rows = []
    for corner in corners:
        fraction = setup.law[corner.name]
        rows.append([corner.name, f"{fraction:.3f}", _number(setup.iref_ua * fraction, 2),
                     _number(setup.iref_ua * tail_ratio * fraction), _number(setup.iref_ua * sink_ratio * fraction)]
                    + [_number(abs(current) * fraction, 2) for current in setup.gates.values()]
                    + [_number(setup.bias_ua * fraction)])
    lines += [_table(["corner", "fraction of tt", "reference uA", "tail uA", "M7 uA"]
                     + [f"{port} uA" for port in setup.gates] + ["bias block uA"], rows), ""]
    return lines


def _steps_section(corners, setup, results, steps, bounds):
    tail_ratio, sink_ratio = steps["ratios"]
    reference, corrected = steps["reference"], steps["corrected"]
    tt = results["tt"]
    weakest, strongest = corrected["weakest"], corrected["strongest"]
    lines = ["## Three steps", "",
             "Step 1 is the hand analysis of section 2 of the reference report, recomputed from the specification. "
             "Step 2 applies the design review's corrections to this core's currents at the law, with Cc at its "
             f"high corner, SR- and gm1 at the weakest corner ({weakest}) and power at the strongest ({strongest}). "
             "Step 3 is the simulation of the core at the same corners.", ""]
    predicted_tt = tt["predicted"]
    weak, strong = results[weakest], results[strongest]
    tail_weak = setup.iref_ua * tail_ratio * setup.law[weakest]
    sink_weak = setup.iref_ua * sink_ratio * setup.law[weakest]
    cc_high = max(results[corner.name]["cc"] for corner in corners)
    phases = f"first phase {corrected['sr_fall_first'] / 1e6:.1f}, second {corrected['sr_fall_second'] / 1e6:.1f}"
    rows = [
        ["Cc (pF)", f"{reference['cc'] * 1e12:.2f} (at least {reference['cc_min'] * 1e12:.2f})",
         f"{cc_high * 1e12:.2f} at its high corner", f"{tt['cc'] * 1e12:.2f} at tt"],
        ["gm1 (uS)", _number(reference["gm1"] * 1e6),
         f"{corrected['gm1_needed'] * 1e6:.0f} needed for {hand.UGF_TARGET / 1e6:g} MHz",
         f"{predicted_tt['gm1'] * 1e6:.0f} at tt, {weak['predicted']['gm1'] * 1e6:.0f} at {weakest}"],
        ["I_tail (uA)", _number(reference["i_tail"] * 1e6), f"{tail_weak:.1f} at {weakest}",
         f"{predicted_tt['i_tail'] * 1e6:.1f} at tt"],
        ["I_stage2 (uA)", _number(reference["i_stage2"] * 1e6), f"{sink_weak:.1f} at {weakest}",
         f"{predicted_tt['i7'] * 1e6:.1f} at tt"],
        ["Rz (kOhm)", f"{reference['rz'] / 1e3:.2f}", "placed on p2 from the simulated gm6 and C1 (below)",
         f"{tt['rz'] / 1e3:.2f} drawn, at tt"],
        ["SR- (V/us)", _number(hand.SR_FALL / 1e6), f"{corrected['sr_fall'] / 1e6:.1f} at {weakest} ({phases})",
         f"{weak['sr_fall']:.2f} at {weakest} (transient)"],
        ["SR+ (V/us)", _number(hand.SR_RISE / 1e6), f"{corrected['sr_rise'] / 1e6:.1f} at {weakest}",
         f"{weak['sr_rise']:.1f} at {weakest} (transient)"],
        ["total current (uA)", f"{reference['i_total'] * 1e6:.1f} allowed",
         f"{corrected['i_total_strong'] * 1e6:.0f} at {strongest}", f"{strong['idd_ua']:.0f} at {strongest}"],
        ["power (mW)", f"{bounds['power_mw'][1]:.3f} allowed", f"{corrected['power_strong'] * 1e3:.3f} at {strongest}",
         f"{strong['power_mw']:.3f} at {strongest}"],
    ]
    lines += [_table(["quantity", "step 1, reference", "step 2, corrected", "step 3, simulated"], rows), ""]

    lines += ["Step 3 recomputes the hand figures at every corner from each device's simulated gm, gds, vdsat and "
              "capacitances. C1 is the capacitance at d2 (M6's gate with the drains of M2 and M4), and the Rz that "
              "places the zero on p2 is 1/gm6 + 1/(2 pi Cc p2).", ""]
    rows = []
    for corner in corners:
        p = results[corner.name]["predicted"]
        rows.append([corner.name, _number(p["gm1"] * 1e6, 0), _number(p["gm6"] * 1e6, 0), _number(p["c1"] * 1e15, 0),
                     _number(p["gbw"] / 1e6), _number(p["p2"] / 1e6), f"{p['rz_zero'] / 1e3:.2f}",
                     f"{results[corner.name]['rz'] / 1e3:.2f}", _number(p["gain_db"]), _number(p["sr_rise"] / 1e6),
                     _number(p["sr_fall"] / 1e6), _number(p["i_tail"] * 1e6), _number(p["i7"] * 1e6)])
    lines += [_table(["corner", "gm1 uS", "gm6 uS", "C1 fF", "gm1/(2 pi Cc) MHz", "p2 MHz", "Rz for the zero kOhm",
                      "Rz drawn kOhm", "gain dB", "SR+ V/us", "SR- estimate V/us", "I_tail uA", "I7 uA"], rows), ""]
    return lines


def _corners_section(kit, corners, setup, results, bounds):
    lines = [f"## Five corners at {kit.vdd:g} V", "",
             "The loop, CMRR and slew benches, the operating point and the supply current at each corner. The mirror "
             "pole is gm3 over the capacitance at d1, and the supply current counts the bias block as above.", ""]
    rows = []
    for corner in corners:
        f = results[corner.name]
        high = results[corner.name + "_high_supply"]
        rows.append([corner.name, f"{f['fraction']:.3f}", _number(f["gain_db"]), _number(f["ugf_mhz"]),
                     _number(f["pm_deg"]), _number(f["predicted"]["mirror_pole"] / 1e6, 0), _number(f["sr_fall"], 2),
                     _number(f["sr_rise"]), _number(f["cmrr_db"]), f"{f['sat_margin_mv']:.0f} ({f['sat_device']})",
                     _number(f["idd_ua"], 0), f"{f['power_mw']:.3f}", _number(high["idd_ua"], 0),
                     f"{high['power_mw']:.3f}"])
    lines += [_table(["corner", "fraction", "gain dB", "UGF MHz", "PM deg", "mirror pole MHz", "SR- V/us", "SR+ V/us",
                      "CMRR dB", "least vds - vdsat mV", f"supply uA at {kit.vdd:g} V", f"power mW at {kit.vdd:g} V",
                      f"supply uA at {1.1 * kit.vdd:.2f} V", f"power mW at {1.1 * kit.vdd:.2f} V"], rows), ""]

    vcm = f"Vcm is {setup.vcm:g} V and the slew step runs {spice.STEP_V:g} V about it."
    if kit.name in VCM_NOTES:
        vcm += " " + VCM_NOTES[kit.name].format(cmrr=bounds["cmrr_db"][1])
    lines += [vcm + " The saturated range is "
              "computed from the operating point (the first stage from Vgs1 + Vdsat5 up to VDD - |Vgs3| + Vth1, "
              "narrowed by the output stage's limits, where a cascode's source holds still while the output moves) "
              "and read from the DC sweep as the input where the first transistor reaches vds = vdsat. The two must "
              f"agree within {SATURATED_AGREEMENT_V * 1e3:.0f} mV. The tracking window is where dVout/dVin stays "
              "within 0.99 to 1.01 in 1 mV steps, and the step margins are how far each end of the step lies inside "
              "it.", ""]
    rows = []
    for corner in corners:
        f = results[corner.name]
        p = f["predicted"]
        low, high, low_device, high_device = f["saturated"]
        margin_low, margin_high = f["step_margins"]
        rows.append([corner.name, f"{setup.vcm:g}", f"{p['sat_low']:.3f} to {p['sat_high']:.3f}",
                     f"{low:.3f} ({low_device}) to {high:.3f} ({high_device})",
                     f"{saturated_difference(f) * 1e3:.0f}", "yes" if f["vcm_saturated"] else "no (miss)",
                     f"{f['window'][0]:.3f} to {f['window'][1]:.3f}",
                     f"{margin_low * 1e3:.0f} / {margin_high * 1e3:.0f}"])
    lines += [_table(["corner", "Vcm V", "saturated range, operating point V", "saturated range, sweep V",
                      "largest difference mV", "Vcm inside", "tracking window V", "step margins mV"], rows), ""]

    lines += ["Each binding row at its worst corner, with its margin against the limit (we aim for 10 %, and give "
              "the margin of a row in dB or mV in its own unit):", ""]
    lines += [_worst_rows(corners, results, bounds), ""]
    return lines


def _low_supply_section(kit, corners, results):
    lines = [f"## Tracking window at {0.9 * kit.vdd:.2f} V", "",
             "Every row is run and judged again at 0.9 VDD with the same Vcm and step, at every corner, and at 1.1 "
             "VDD without the window (power at 1.1 VDD is in the table above). Like the other crossings, these "
             "cases stand outside the corners of CI, and any row they fail is listed under Misses.", ""]
    rows = []
    for corner in corners:
        f = results[f"{corner.name}_low_supply"]
        margin_low, margin_high = f["step_margins"]
        rows.append([corner.name, f"{f['window'][0]:.3f} to {f['window'][1]:.3f}",
                     f"{margin_low * 1e3:.0f} / {margin_high * 1e3:.0f}", "holds" if f["step_fits"] else "miss",
                     _number(f["sr_fall"], 2), _number(f["gain_db"]), _number(f["cmrr_db"])])
    lines += [_table(["corner", "tracking window V", "step margins mV", "step with 50 mV margins", "SR- V/us",
                      "gain dB", "CMRR dB"], rows), ""]
    return lines


def _mismatch_sentence(samples, bounds, where):
    seed, value = measure.worst(samples, "min")
    limit = bounds["cmrr_db"][1]
    failing = sorted(seed for seed, value in samples.items() if value < limit)
    verdict = (f"{len(failing)} fall under {limit:g} dB (seeds {', '.join(map(str, failing))})." if failing
               else f"every sample holds {limit:g} dB.")
    return (f"CMRR at tt over {len(samples)} mismatch samples {where}, seeds 1 to {len(samples)}: the worst is "
            f"{value:.1f} dB (seed {seed}), and {verdict}")


def _mismatch_section(samples, bounds):
    return ["## Mismatch", "", _mismatch_sentence(samples, bounds, "with the kit's mismatch models"), ""]


def _tolerance_section(kit, corners, found):
    lines = ["## Tolerance of the law", "",
             "At each corner the law is moved down and up in steps of 1 % to 5 %, every row is run at each step, and "
             "the table gives the largest step at which every row still holds, with the rows that fail at the next "
             f"step. The bias study reads the same table from sizing/tolerance_{kit.name}.csv.", ""]
    rows = []
    for corner in corners:
        cells = [corner.name]
        for direction in ("down", "up"):
            largest, failing_rows = found[(corner.name, direction)]
            if largest == len(study.STEPS):
                cells.append("5 % or more")
            else:
                cells.append(f"{largest} % ({', '.join(failing_rows)} at {largest + 1} %)")
        rows.append(cells)
    lines += [_table(["corner", "down", "up"], rows), ""]
    return lines


def _second_section(corners, results, real=None):
    tt = results["tt"]
    predicted_tt = tt["predicted"]
    second = disagreements(corners, results)
    return ["## Second simulations", "",
            f"CMRR at tt from the nodal solution of the first stage lies {predicted_tt['cmrr_db'] - tt['cmrr_db']:+.2f}"
            f" dB from the CMRR bench (within {CMRR_AGREEMENT_DB:g} dB needed). The saturated range from the "
            "operating point and from the DC sweep differ by at most "
            f"{max(saturated_difference(results[c.name]) for c in corners) * 1e3:.0f} mV over the five corners "
            f"(within {SATURATED_AGREEMENT_V * 1e3:.0f} mV needed)."
            + (" Disagreements: " + "; ".join(second) + "." if second else ""), ""] + second_lines(results, real)


def _prediction_section(results, setup, ratios):
    tt = results["tt"]
    predicted_tt = tt["predicted"]
    # the tail and the sink as their unit counts of the reference, and the whole bias block beside them
    supply_ua = setup.iref_ua * sum(ratios) + setup.bias_ua
    lines = ["## Predicted against simulated at tt", "",
             "Step 3's formulas fed with the simulated gm, gds, vdsat and capacitances of each device, beside the "
             "second simulation of the same figure (the AC loop gain, the CMRR bench, the transient and the DC "
             f"sweep). A difference over {AGREEMENT * 100:.0f} % is explained below the table.", ""]
    compare = [
        ("DC gain (dB)", predicted_tt["gain_db"], tt["gain_db"], "loop gain at 1 Hz"),
        ("gm1/(2 pi Cc) against the UGF (MHz)", predicted_tt["gbw"] / 1e6, tt["ugf_mhz"], "loop gain"),
        ("phase margin (deg)", predicted_tt["pm"], tt["pm_deg"], "loop gain"),
        ("CMRR (dB)", predicted_tt["cmrr_db"], tt["cmrr_db"], "CMRR bench"),
        ("CMRR, gds5/(2 gm3) formula (dB)", predicted_tt["cmrr_simple_db"], tt["cmrr_db"], "CMRR bench"),
        ("SR+ as I_tail/Cc (V/us)", predicted_tt["sr_rise"] / 1e6, tt["sr_rise"], "transient"),
        ("SR- first estimate (V/us)", predicted_tt["sr_fall"] / 1e6, tt["sr_fall"], "transient"),
        ("saturated range, low end (V)", predicted_tt["sat_low"], tt["saturated"][0], "DC sweep"),
        ("saturated range, high end (V)", predicted_tt["sat_high"], tt["saturated"][1], "DC sweep"),
        ("supply current from the mirror ratios (uA)", supply_ua, tt["idd_ua"], "operating point"),
    ]
    rows, off = [], []
    for name, predicted, simulated, source in compare:
        difference = (predicted - simulated) / simulated
        rows.append([name, f"{predicted:.3f}", f"{simulated:.3f}", source, f"{difference * 100:+.1f} %"])
        if abs(difference) > AGREEMENT:
            off.append(name)
    lines += [_table(["figure", "predicted", "simulated", "second simulation", "difference"], rows), ""]
    notes = {
        "SR- first estimate (V/us)": "The first-phase formula assumes that M6 is off while the output falls, but M6 "
        "keeps conducting until d2 has risen by its overdrive, and d2 rises only at I_tail/Cc less the output's own "
        "rate, so the transient is slower than the formula (R23). SR- is therefore taken from the transient only.",
        "phase margin (deg)": "The formula takes p2, p3 and the zero as separate terms and evaluates them at "
        "gm1/(2 pi Cc). It leaves out the mirror pole at d1, any cascode node, and the interaction of p2 and p3 when "
        "they lie within a few times each other, so it is a first estimate and the simulated figure is the one "
        "judged.",
        "gm1/(2 pi Cc) against the UGF (MHz)": "The unity-gain frequency of the loop gain sits below gm1/(2 pi Cc), "
        "because p2 lies near the crossing.",
        "CMRR (dB)": "The nodal solution of the first stage from each device's gm, gmb and gds should match the CMRR "
        "bench closely, since at 10 Hz no capacitance matters; a difference means a device or a node is missing.",
        "CMRR, gds5/(2 gm3) formula (dB)": "The formula takes the first stage's common-mode gain as gds5/(2 gm3), "
        "which holds only when the two drains sit at one voltage. M6 sets d2, and where d2 sits a little below d1, "
        "M4 copies a little more current than M2 draws, which cancels most of the common-mode current. The matched "
        "CMRR then lies well above the formula and moves a lot with the drains' balance. Mismatch breaks that "
        "cancellation, which is why the row is judged over the mismatch samples as well.",
        "SR+ as I_tail/Cc (V/us)": "The 20 to 80 % reading of a 0.3 V step is not pure slewing. The pair is not "
        "fully switched at the ends of the edge, and the tail current moves with the tail node during the step, so "
        "the reading can fall on either side of I_tail/Cc.",
    }
    for name in off:
        note = notes.get(name, "no explanation is recorded for this difference, so it stands as a miss of the sizing.")
        lines += [f"- {name}: {note}", ""]
    if not off:
        lines += [f"Every predicted figure lies within {AGREEMENT * 100:.0f} % of its second simulation.", ""]
    return lines


def _misses_section(corners, setup, results, samples, bounds, found, attempts, real):
    found_misses = misses(corners, results, samples, bounds)
    if real is not None:
        found_misses += real_misses(corners, setup, real, found, bounds)
    lines = ["## Misses", ""]
    lines += ([f"- {line}" for line in found_misses]
              or ["Every row holds at every corner, at the nominal supply and at 0.9 and 1.1 VDD, and in every "
                  "mismatch sample."])
    lines.append("")
    if attempts:
        lines += ["The attempts recorded for these misses, each run with the benches above on a copy of the core "
                  "netlist with the change named:", ""]
        lines += [_table(["attempt", "change", "result"],
                         [[count, item["change"], item["result"]] for count, item in enumerate(attempts, 1)]), ""]
    return lines


def _tolerance_csv(corners, found, stamp):
    csv = [f"# generated by make sizing on commit {stamp}: largest step of the law (%) at which every row holds",
           "corner,direction,largest_step_pct,failing_at_next_step"]
    for corner in corners:
        for direction in ("down", "up"):
            largest, failing_rows = found[(corner.name, direction)]
            csv.append(f"{corner.name},{direction},{largest},{' '.join(failing_rows)}")
    return "\n".join(csv) + "\n"


def write(kit, corners, setup, results, samples, steps, stamp, bounds, attempts=(), real=None):
    """Returns (report text, tolerance CSV text); BOUNDS are the rows' limits as the kit's bounds() gives them."""
    found = tolerance(corners, results, bounds)
    lines = _opening(kit, stamp)
    lines += _law_section(kit, corners, setup, steps)
    lines += _steps_section(corners, setup, results, steps, bounds)
    lines += _corners_section(kit, corners, setup, results, bounds)
    lines += _low_supply_section(kit, corners, results)
    lines += _mismatch_section(samples, bounds)
    lines += _tolerance_section(kit, corners, found)
    if real is not None:
        lines += _real_section(kit, corners, setup, real, found, bounds)
    lines += _second_section(corners, results, real)
    lines += _prediction_section(results, setup, steps["ratios"])
    lines += _misses_section(corners, setup, results, samples, bounds, found, attempts, real)
    return "\n".join(lines), _tolerance_csv(corners, found, stamp)
