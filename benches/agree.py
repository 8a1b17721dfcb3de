#!/usr/bin/env python3
"""Float voltage of the behavioural model, with its parameters from this corner's block runs, against the transistors."""
import re

import blocks
import simrun


def float_deck(top, circuit, control, record):
    """The float bench on the given top, also writing its ramp as a record for the datasheet's transfer plot."""
    end = next(i for i, line in enumerate(control) if line.startswith(".endc"))
    saves = [i for i, line in enumerate(control) if line.startswith("save ")]
    if len(saves) != 1:
        raise simrun.SimulationError("the float bench has no single save line")
    # the transfer plot reads drive.inc's node vin, which is the pin's voltage until the bench regulator engages
    control = list(control)
    control[saves[0]] += " v(vin)"
    write = ["set wr_singlescale", "set wr_vecnames", f"wrdata {record} v(bat) i(vsns) v(eoc) v(vin)"]
    return "\n".join(top + [""] + circuit + control[:end] + write + control[end:]) + "\n"


def wake_near_float(circuit):
    """The float stimulus with PD falling at 5 us and the cell held at 4.17 V until its first ramp, in place of the
    awake start below the re-arm; the initial conditions of the awake start go."""
    pd = [i for i, line in enumerate(circuit) if line.startswith("vpd0 ")]
    ocv = [i for i, line in enumerate(circuit) if line.startswith("vocv ocv 0 pwl(0 4.10 0.3m 4.17 ")]
    if len(pd) != 1 or len(ocv) != 1:
        raise simrun.SimulationError("the float bench has no single PD source or awake cell ramp to replace")
    woken = list(circuit)
    woken[pd[0]] = "vpd0 pd0 0 pwl(0 {vdd} 5u {vdd} 5.01u 0)"
    woken[ocv[0]] = woken[ocv[0]].replace("pwl(0 4.10 0.3m 4.17 ", "pwl(0 4.17 0.3m 4.17 ", 1)
    return [line for line in woken if not line.startswith(".ic ")]


def difference_mv(model, transistors):
    """Size of the float difference in millivolts; both readings must be volts near float."""
    for name, value in (("model", model), ("transistors", transistors)):
        if not 3.5 < value < 5.0:
            raise simrun.SimulationError(f"the {name} float reads {value} V")
    return abs(model - transistors) * 1000


def main():
    try:
        env = simrun.environment()
        parameters = blocks.for_corner(env)

        circuit, control = simrun.bench_parts("float.sp")
        names = ("vfloat_v", "ieoc_ma", "rearm_mv", "eoc_edges")
        # the model runs at the sign-off's own tolerance: it costs little, and at the transistor bench's
        # reltol 1e-4 its float reads 0.24 mV lower (tt)
        model_circuit = [re.sub(r"\s+reltol=\S+", "", line) if line.startswith(".options") else line
                         for line in simrun.as_model(circuit)]
        model = simrun.run(float_deck(simrun.model_top(env, "kinchg model float", parameters),
                                      model_circuit, control, "model_float.dat"), "model_float")
        model = simrun.figures(model, names)
        # the float bench starts awake; the model also wakes from PD 30 mV below float, where it once failed to
        # charge (doc/failures.md), and must count the same three edges on the rest of the stimulus
        woken = simrun.figures(simrun.run(float_deck(simrun.model_top(env, "kinchg model float from a wake-up",
                                                                       parameters),
                                                     wake_near_float(model_circuit), control, "model_wake.dat"),
                                          "model_wake"), ("eoc_edges",))
        transistors = simrun.run(float_deck(simrun.transistor_top(env, "kinchg float"), circuit, control,
                                            "transistor_float.dat"), "transistor_float")
        transistors = simrun.figures(transistors, names)
        difference = difference_mv(model["vfloat_v"], transistors["vfloat_v"])
    except (simrun.SimulationError, blocks.BlockError, OSError) as error:
        simrun.fail(str(error))

    print(f"vfloat_model_v = {model['vfloat_v']:.6f}")
    print(f"vfloat_transistor_v = {transistors['vfloat_v']:.6f}")
    print(f"ieoc_model_ma = {model['ieoc_ma']:.4f}")
    print(f"ieoc_transistor_ma = {transistors['ieoc_ma']:.4f}")
    print(f"rearm_model_mv = {model['rearm_mv']:.2f}")
    print(f"rearm_transistor_mv = {transistors['rearm_mv']:.2f}")
    # the model must charge on the float stimulus and count its three edges, as the circuit does, both from the
    # awake start and after a wake-up 30 mV below float; the figure is the first that differs from 3
    print(f"eoc_edges_awake_model = {model['eoc_edges']:.0f}")
    print(f"eoc_edges_woken_model = {woken['eoc_edges']:.0f}")
    edges = next((count for count in (model["eoc_edges"], woken["eoc_edges"]) if count != 3), 3)
    print(f"eoc_edges_model = {edges:.0f}")
    print(f"dvfloat_mv = {difference:.3f}")


if __name__ == "__main__":
    main()
