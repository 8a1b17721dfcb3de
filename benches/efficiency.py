#!/usr/bin/env python3
"""Whole charge of a 25 mAh cell on the behavioural model, with its parameters from this corner's block runs: the
LiCoO2/graphite cell for the figures and the example cell beside it, first at VIN 5.0 V, then with VIN held at
2 V(VSET) by the link's regulator (figures named track_...). One set of block runs serves all four charges."""
import blocks
import energy
import simrun

# cell models: the LiCoO2/graphite cell and the Modelica example cell
CELLS = {"lco": "kinchg_lco", "example": "kinchg_cell"}

LINK_V, LINK_OHM, LAG_S, PASS_BELOW_V = 5.0, 5.0, 200e-6, 1.25

# The link's open-circuit value moves to 2 V(VSET) through a first-order lag while VSET is above 1.25 V,
# never above the link, and VSET is 0 V while EN is low, so the link passes at wake-up. The efficiency is
# taken at the VIN pin (sense source vvin), so the link's own 5 ohm is not charged to the macro.
REGULATOR = f"""btarget target 0 v = {LINK_V} + (min(2 * v(vset), {LINK_V}) - {LINK_V}) * 0.5 * (1 + tanh((v(vset) - {PASS_BELOW_V}) / 0.01))
rlag target open {LAG_S / 1e-6:g}
clag open 0 1u
elink link 0 open 0 1
rlink link vreg {LINK_OHM:g}
vvin vin vreg 0
"""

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


def charge(env, parameters, cell, title, supply="", tag="charge"):
    """Runs one charge and returns its phases and energies. A supply replaces drive.inc's VIN source with the
    deck's own, which must name its sense source vvin on node vin. The run's files are named after tag and cell."""
    name = f"{tag}_{cell}"
    top = simrun.model_top(env, title, parameters, supply=not supply)
    simrun.run("\n".join(top) + "\n" + CHARGE.format(cell=CELLS[cell], supply=supply, name=name), name)
    return energy.energies(energy.read_record(f"{name}.dat"))


def report(result, example, prefix=""):
    """Figures of the LiCoO2 charge phase by phase, and the efficiency of both cells, each name after prefix."""
    for name in ("trickle", "constant_current", "constant_voltage"):
        start, stop = result["phases"][name]
        into_cell, from_vin = result[name]
        print(f"{prefix}{name}_h = {(stop - start) / 3600:.3f}")
        print(f"{prefix}{name}_cell_mwh = {into_cell / 3.6:.3f}")
        print(f"{prefix}{name}_vin_mwh = {from_vin / 3.6:.3f}")
    for suffix, run in (("", result), ("_example", example)):
        into_cell, from_vin = run["total"]
        start, stop = run["phases"]["trickle"][0], run["phases"]["constant_voltage"][1]
        print(f"{prefix}charge{suffix}_h = {(stop - start) / 3600:.3f}")
        print(f"{prefix}cell{suffix}_mwh = {into_cell / 3.6:.3f}")
        print(f"{prefix}vin{suffix}_mwh = {from_vin / 3.6:.3f}")
        print(f"{prefix}eta{suffix}_pct = {energy.efficiency_pct(run):.2f}")


def main():
    try:
        env = simrun.environment()
        parameters = blocks.for_corner(env)
        result = charge(env, parameters, "lco", "kinchg model charge of the LiCoO2 cell")
        example = charge(env, parameters, "example", "kinchg model charge of the example cell")
        track = charge(env, parameters, "lco", "kinchg model charge of the LiCoO2 cell on V_T", REGULATOR, "track")
        track_example = charge(env, parameters, "example", "kinchg model charge of the example cell on V_T",
                               REGULATOR, "track")
    except (simrun.SimulationError, blocks.BlockError, energy.RecordError, OSError) as error:
        simrun.fail(str(error))
    report(result, example)
    report(track, track_example, "track_")


if __name__ == "__main__":
    main()
