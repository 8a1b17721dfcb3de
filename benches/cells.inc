* kinchg cells for the benches: leaf netlists from xschem, SPICE levels above them
.include ../build/xschem/kc_bias.spice
.include ../build/xschem/kc_opamp.spice
.include ../build/xschem/kc_rdiv.spice
.include ../build/xschem/kc_core.spice
.include ../build/xschem/kc_chain.spice
.include ../build/xschem/kc_det.spice
.include ../build/xschem/kc_track.spice
.include ../build/xschem/kc_uvlo.spice
.include ../spice/kc_refbuf.spice
.include ../spice/kc_charger.spice
.include ../spice/kinchg.spice
