#!/usr/bin/env python3
"""Whole charge of the 25 mAh cells on the behavioural model with VIN held at 2 V(VSET) by the link's regulator,
with the model's parameters from this corner's block runs."""
import blocks
import efficiency
import energy
import simrun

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


def main():
    try:
        env = simrun.environment()
        parameters = blocks.for_corner(env)
        result = efficiency.charge(env, parameters, "lco", "kinchg model charge of the LiCoO2 cell on V_T",
                                   REGULATOR)
        example = efficiency.charge(env, parameters, "example", "kinchg model charge of the example cell on V_T",
                                    REGULATOR)
    except (simrun.SimulationError, blocks.BlockError, energy.RecordError, OSError) as error:
        simrun.fail(str(error))
    efficiency.report(result, example)


if __name__ == "__main__":
    main()
