"""Fixed values and limits of the bias study."""

CELL = "bias"
# the ports every kit's block has; the core's cascode gate ports of the law follow them
PORTS = ("vdd", "vss", "nbias", "ibias_out")
INSTANCE = "xdut"
SUPPLIES = (1.0, 0.9, 1.1)
PTAT_SPREAD_LIMIT = 0.10
SUPPLY_AGREEMENT = 0.01
HAND_LOW, HAND_HIGH = 1.0, 1.5
# the startup testbench ramps to the supply it is given and then to 0.9 of it, each ramp once fast and once slow
STARTUP_CORNERS = ("tt", "ss_cold", "ff_cold")
RUNS = ("fast", "slow", "fast_low", "slow_low")
LOW_SUPPLY = 0.9
STEP_A = 50e-9
STEP_AT_S = 1e-6
EDGE_S = 1e-9
STOP_S = 6e-6
SETTLE_BAND = 0.10
OVERSHOOT_LIMIT_PCT = 25.0
STEP_AGREEMENT = 0.05
# a loop whose gate moves less than this for the step has not answered it, and its overshoot means nothing
LEAST_CHANGE_V = 1e-6
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15
HAND_TEMP_C = 27.0
LOOPS = {"ptat": ("gate", "injection", "branch", "startup", "resistor", "node", "unit", "wide"),
         "vgs_r": ("gate", "injection", "branch", "startup")}
DEVICE_ROLES = ("branch", "startup", "resistor", "unit", "wide")
# a start-up's share of its loop's branch current once the loop runs
STARTUP_SHARE_LIMIT = 0.02
# the startup testbench's floors are half of its readings at tt; a floor further off than this is a miss
FLOOR_AGREEMENT = 0.02
LOOP_NAMES = {"ptat": "PTAT", "vgs_r": "Vgs/R"}
# the current the core sees, which the band binds; the spare output feeds a neighbouring block
BINDING = ("output",)
# the sweep that checks the gate ranges runs this far either side of the generator's voltage, in 1 mV steps
GATE_SWEEP_V = 0.4
GATE_SWEEP_STEP_V = 1e-3
# An end of a gate range from the operating point may lie this far from where the sweep crosses vds = vdsat. The
# range takes n of each cascode at the operating point, and n moves along the sweep; the ends agreed within 10 mV
# at the five corners when this was set.
GATE_AGREEMENT_V = 0.015

# the core's copy in the gate decks, and the devices whose saturation bounds each gate
GATE_COPY = "g"
SINK, SINK_CASCODE, DRIVER, DRIVER_CASCODE = "xm7", "xm7c", "xm6", "xm6c"

# the four sweeps of the gate check: the gate port swept, the device whose saturation ends the range and which
# end it gives
GATE_SWEEPS = (("n", SINK, 0), ("n", SINK_CASCODE, 1), ("p", DRIVER_CASCODE, 0), ("p", DRIVER, 1))
