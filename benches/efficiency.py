#!/usr/bin/env python3
"""Whole charge of a 25 mAh cell on the behavioural model at VIN 5.0 V, with its parameters from this corner's
block runs: the LiCoO2/graphite cell for the figures, and the example cell beside it."""
import blocks
import energy
import simrun

# cell models: the LiCoO2/graphite cell and the Modelica example cell
CELLS = {"lco": "kinchg_lco", "example": "kinchg_cell"}

# PD falls at 5 us, the cell starts empty and the run ends a little after end of charge
CHARGE = """vpd0 pd0 0 pwl(0 {{vdd}} 5u {{vdd}} 5.01u 0)
rpd pd0 pd 1k
vsns bat cellp 0
ndut vin 0 bat vbg ibias pd chen eoc trk vset kcm
ncell cellp 0 soc cell
.model cell {cell} capacity_mah=25 rs=2
.ic v(soc)=0
{supply}
.options method=gear
.control
set num_threads=1
save i(vsns) v(bat) v(eoc) v(vin) v(trk) i(vvin) v(vset)
tran 1 100000 0 2
* steps near the phase edges are finer than the 10 digits that the start-up file sets
set numdgt=15
set wr_singlescale
set wr_vecnames
wrdata {name}.dat i(vsns) v(bat) v(eoc) v(vin) v(trk) i(vvin)
.endc
.end
"""


def charge(env, parameters, cell, title, supply=""):
    """Runs one charge and returns its phases and energies. A supply replaces drive.inc's VIN source with the
    deck's own, which must name its sense source vvin on node vin."""
    name = f"charge_{cell}"
    top = simrun.model_top(env, title, parameters, supply=not supply)
    simrun.run("\n".join(top) + "\n" + CHARGE.format(cell=CELLS[cell], supply=supply, name=name), name)
    return energy.energies(energy.read_record(f"{name}.dat"))


def report(result, example):
    """Figures of the LiCoO2 charge phase by phase, and the efficiency of both cells."""
    for name in ("trickle", "constant_current", "constant_voltage"):
        start, stop = result["phases"][name]
        into_cell, from_vin = result[name]
        print(f"{name}_h = {(stop - start) / 3600:.3f}")
        print(f"{name}_cell_mwh = {into_cell / 3.6:.3f}")
        print(f"{name}_vin_mwh = {from_vin / 3.6:.3f}")
    for suffix, run in (("", result), ("_example", example)):
        into_cell, from_vin = run["total"]
        start, stop = run["phases"]["trickle"][0], run["phases"]["constant_voltage"][1]
        print(f"charge{suffix}_h = {(stop - start) / 3600:.3f}")
        print(f"cell{suffix}_mwh = {into_cell / 3.6:.3f}")
        print(f"vin{suffix}_mwh = {from_vin / 3.6:.3f}")
        print(f"eta{suffix}_pct = {energy.efficiency_pct(run):.2f}")


def main():
    try:
        env = simrun.environment()
        parameters = blocks.for_corner(env)
        result = charge(env, parameters, "lco", "kinchg model charge of the LiCoO2 cell")
        example = charge(env, parameters, "example", "kinchg model charge of the example cell")
    except (simrun.SimulationError, blocks.BlockError, energy.RecordError, OSError) as error:
        simrun.fail(str(error))
    report(result, example)


if __name__ == "__main__":
    main()
