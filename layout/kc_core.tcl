# kc_core layout, drawn from the device table below

units internal
snap internal
drc off

# The start-up cell becomes the top cell, or writeall stops on "(UNNAMED)"
cellname rename (UNNAMED) kc_core

set root [file normalize [file join [file dirname [info script]] ..]]
file mkdir [file join $root build layout]
cd [file join $root build layout]

# cells of earlier runs
foreach old [glob -nocomplain *.mag kc_core.gds] {
    file delete $old
}

# Floorplan rules, in um
array set rule {
    track_pitch   0.60
    track_width   0.38
    track_gap     0.80
    channel_edge  0.40
    spine_pitch   1.00
    spine_width   0.40
    spine_clear   3.00
    gap_device    0.70
    gap_well      3.00
    gap_mim       2.00
    nwell_ext     0.475
    hv_well_space 2.00
    mim_clearance 1.34
    margin        1.00
}

set ports {VIN VSS REF BATS TRK IB EN EOC CG}
set quiet_spines {Q}

# Order of the spines from left to right, and of the tracks outward from each
# row. Logic comes first, then rails and bias nets, then the OTA with each
# input beside its own drain and a rail between the two halves. Q, the
# comparator's high-impedance node, sits between quiet nets and away from EOC,
# which would otherwise kick it through the wiring. Nets not listed go to the
# left end and to the outer tracks.
set net_order {
    EOC EOCB ARM ARMB LX LY HYSB HX QN QB QA SPX SNX ENL EN TRK
    IB N0 N1 P0X P1X BPX NB BDX BLX ND Q QH VIN NS NSX NDX TX PLX VCPX CG QX OX
    VCP NA NA2 NB2 NAX NBX RH RHM R1M O S REF FA FAM VSS PL PLM FBM FB BATS
}

# Device table
#
# Rows run from the bottom of the cell up:
#   row NAME {drain top|bottom gate top|bottom tie top|bottom ?share 1?} {devices}
#   device: name model w l drain gate source ?flip 1? ?gate top|bottom? ?gap um?
# Every n or p device is a guarded g5v0d10v5 unit turned by 90 degrees, so its
# drain and source pads face the channels above and below the row and its gate
# strips run along its sides. flip 1 puts the drain on the source side. Units of
# equal length abut and share their guard rings, and each group of abutted
# units gets ring ties to its rail (VSS or VIN) on the tie side. A mim entry is
# a cap_mim_m3_1 with its top plate as the drain and no gate. Dummies have all
# terminals on their rail, which LVS drops as shorted devices. gap sets the
# space before a device in place of the usual one.
#
# Most mirror units of the schematic are an upper and a lower device in series
# (XMPFA1 from VIN to FAM, XMPFA1L from FAM to FA). The two always sit side by
# side, upper on the left, so every group of a mirror has the same offset
# between its upper and lower halves and the centroids below hold for both.

set rows {}
proc row {name options devices} {
    lappend ::rows [list $name $options $devices]
}

# PMOS line and tail line kick capacitors, then the bias input: N0 diode
# stack with its copies to ND and NB, NB diode with the CG pull-down
row bias {drain top gate bottom tie bottom} {
    {XCKP   mim 10 10 PL  -    ENL}
    {XCK    mim 8 8   ND   -    EN}
    {XDP7   p 0.84 20 VIN VIN VIN}
    {XMBP   p 0.84 20 BPX N0  VIN}
    {XMBPL  p 0.84 20 NB  N0  BPX flip 1}
    {XMP0   p 0.84 20 P0X N0  VIN}
    {XMP0L  p 0.84 20 N0  N0  P0X flip 1}
    {XMP1   p 0.84 20 P1X N0  VIN}
    {XMP1L  p 0.84 20 N1  N0  P1X flip 1}
    {XDP8   p 0.84 20 VIN VIN VIN}
    {XMP0C  p 0.84 10 IB  IB  N0  gate top}
    {XMP1C  p 0.84 10 ND  IB  N1  gate top}
    {XMNBL  n 4.2 10  CG  NB  BLX flip 1}
    {XMNBLL n 4.2 10  BLX NB  VSS}
    {XMBD   n 0.84 20 NB  NB  BDX flip 1}
    {XMBDL  n 0.84 20 BDX NB  VSS}
}

# ND mirror of 13 units with the diode XMND in the middle (unit 6 counted
# from 0). The steal units XMNS1-9 take units 0 to 3, 7, 8 and 10 to 12, whose
# mean is 6, and the PL source XMNC, the tail XMNT and the VCP source XMNCP
# fill units 4, 5 and 9.
row mirror_nd {drain top gate top tie bottom} {
    {XDN1   n 0.84 20 VSS VSS VSS}
    {XMNS1  n 0.84 20 NS  ND  NSX}
    {XMNS1L n 0.84 20 NSX ND  VSS flip 1}
    {XMNS2  n 0.84 20 NS  ND  NSX}
    {XMNS2L n 0.84 20 NSX ND  VSS flip 1}
    {XMNS3  n 0.84 20 NS  ND  NSX}
    {XMNS3L n 0.84 20 NSX ND  VSS flip 1}
    {XMNS4  n 0.84 20 NS  ND  NSX}
    {XMNS4L n 0.84 20 NSX ND  VSS flip 1}
    {XMNC   n 0.84 20 PL  ND  PLX}
    {XMNCL  n 0.84 20 PLX ND  VSS flip 1}
    {XMNT   n 0.84 20 S   ND  TX}
    {XMNTL  n 0.84 20 TX  ND  VSS flip 1}
    {XMND   n 0.84 20 ND  ND  NDX}
    {XMNDL  n 0.84 20 NDX ND  VSS flip 1}
    {XMNS5  n 0.84 20 NS  ND  NSX}
    {XMNS5L n 0.84 20 NSX ND  VSS flip 1}
    {XMNS6  n 0.84 20 NS  ND  NSX}
    {XMNS6L n 0.84 20 NSX ND  VSS flip 1}
    {XMNCP  n 0.84 20 VCP ND  VCPX}
    {XMNCPL n 0.84 20 VCPX ND VSS flip 1}
    {XMNS7  n 0.84 20 NS  ND  NSX}
    {XMNS7L n 0.84 20 NSX ND  VSS flip 1}
    {XMNS8  n 0.84 20 NS  ND  NSX}
    {XMNS8L n 0.84 20 NSX ND  VSS flip 1}
    {XMNS9  n 1.0 20  NS  ND  NSX}
    {XMNS9L n 1.0 20  NSX ND  VSS flip 1}
    {XDN2   n 0.84 20 VSS VSS VSS}
}

# input pair, 11 REF units against 9 BATS units over two rows, with the fold
# cascodes at the ends. The two rows share the channel of their sources. The
# cascodes stand 1 um apart in x, so their stubs there stay clear.
row pair_bottom {drain bottom gate bottom tie top} {
    {XDA1   n 4 4 VSS VSS  VSS}
    {XMB1   n 4 4 FB  BATS S}
    {XMA1   n 4 4 FA  REF  S}
    {XMB2   n 4 4 FB  BATS S}
    {XMA2   n 4 4 FA  REF  S}
    {XMA3   n 4 4 FA  REF  S}
    {XMB3   n 4 4 FB  BATS S}
    {XMA4   n 4 4 FA  REF  S}
    {XMB4   n 4 4 FB  BATS S}
    {XMA5   n 4 4 FA  REF  S}
    {XMB5   n 4 4 FB  BATS S}
    {XDA2   n 4 4 VSS VSS  VSS}
    {XMCA   p 2 2 NA  VCP  FA flip 1 gap 2}
}
row pair_top {drain top gate top tie bottom share 1} {
    {XDA3   n 4 4 VSS VSS  VSS}
    {XMA6   n 4 4 FA  REF  S}
    {XMB6   n 4 4 FB  BATS S}
    {XMA7   n 4 4 FA  REF  S}
    {XMB7   n 4 4 FB  BATS S}
    {XMA8   n 4 4 FA  REF  S}
    {XMA9   n 4 4 FA  REF  S}
    {XMB8   n 4 4 FB  BATS S}
    {XMA10  n 4 4 FA  REF  S}
    {XMB9   n 4 4 FB  BATS S}
    {XMA11  n 4 4 FA  REF  S}
    {XDA4   n 4 4 VSS VSS  VSS}
    {XMCB   p 2 2 O   VCP  FB flip 1}
}

# PL mirror over three rows of 15 units. The top row is the bottom row turned
# about the centre of the array, and in the middle row R1 takes the centre
# with FA units at -7, -5, -2, 1, 3, 4 and 6 units from it, so PD, FA, FB, R1
# and R2a-d share one centroid. In y this holds while the two gaps between the
# rows carry the same number of track levels (10 each now).
row mirror_pl_1 {drain top gate top tie bottom} {
    {XDP1     p 0.42 20 VIN VIN VIN}
    {XMPD1    p 0.42 20 PLM PL  VIN}
    {XMPD1L   p 0.42 20 PL  PL  PLM flip 1}
    {XMPFA1   p 0.42 20 FAM PL  VIN}
    {XMPFA1L  p 0.42 20 FA  PL  FAM flip 1}
    {XMPFB1   p 0.42 20 FBM PL  VIN}
    {XMPFB1L  p 0.42 20 FB  PL  FBM flip 1}
    {XMPD2    p 0.42 20 PLM PL  VIN}
    {XMPD2L   p 0.42 20 PL  PL  PLM flip 1}
    {XMR2a    p 0.42 20 RHM PL  VIN}
    {XMR2aL   p 0.42 20 RH  PL  RHM flip 1}
    {XMPFA2   p 0.42 20 FAM PL  VIN}
    {XMPFA2L  p 0.42 20 FA  PL  FAM flip 1}
    {XMPFB2   p 0.42 20 FBM PL  VIN}
    {XMPFB2L  p 0.42 20 FB  PL  FBM flip 1}
    {XMPD3    p 0.42 20 PLM PL  VIN}
    {XMPD3L   p 0.42 20 PL  PL  PLM flip 1}
    {XMPFB3   p 0.42 20 FBM PL  VIN}
    {XMPFB3L  p 0.42 20 FB  PL  FBM flip 1}
    {XMPFA3   p 0.42 20 FAM PL  VIN}
    {XMPFA3L  p 0.42 20 FA  PL  FAM flip 1}
    {XMR2b    p 0.42 20 RHM PL  VIN}
    {XMR2bL   p 0.42 20 RH  PL  RHM flip 1}
    {XMPD4    p 0.42 20 PLM PL  VIN}
    {XMPD4L   p 0.42 20 PL  PL  PLM flip 1}
    {XMPFA4   p 0.42 20 FAM PL  VIN}
    {XMPFA4L  p 0.42 20 FA  PL  FAM flip 1}
    {XMPFB4   p 0.42 20 FBM PL  VIN}
    {XMPFB4L  p 0.42 20 FB  PL  FBM flip 1}
    {XMPD5    p 0.42 20 PLM PL  VIN}
    {XMPD5L   p 0.42 20 PL  PL  PLM flip 1}
    {XDP2     p 0.42 20 VIN VIN VIN}
}
row mirror_pl_2 {drain top gate top tie bottom} {
    {XDP3     p 0.42 20 VIN VIN VIN}
    {XMPFA5   p 0.42 20 FAM PL  VIN}
    {XMPFA5L  p 0.42 20 FA  PL  FAM flip 1}
    {XMPFB5   p 0.42 20 FBM PL  VIN}
    {XMPFB5L  p 0.42 20 FB  PL  FBM flip 1}
    {XMPFA6   p 0.42 20 FAM PL  VIN}
    {XMPFA6L  p 0.42 20 FA  PL  FAM flip 1}
    {XMPFB6   p 0.42 20 FBM PL  VIN}
    {XMPFB6L  p 0.42 20 FB  PL  FBM flip 1}
    {XMPFB7   p 0.42 20 FBM PL  VIN}
    {XMPFB7L  p 0.42 20 FB  PL  FBM flip 1}
    {XMPFA7   p 0.42 20 FAM PL  VIN}
    {XMPFA7L  p 0.42 20 FA  PL  FAM flip 1}
    {XMPFB8   p 0.42 20 FBM PL  VIN}
    {XMPFB8L  p 0.42 20 FB  PL  FBM flip 1}
    {XMR1     p 0.42 20 R1M PL  VIN}
    {XMR1L    p 0.42 20 QH  PL  R1M flip 1}
    {XMPFA8   p 0.42 20 FAM PL  VIN}
    {XMPFA8L  p 0.42 20 FA  PL  FAM flip 1}
    {XMPFB9   p 0.42 20 FBM PL  VIN}
    {XMPFB9L  p 0.42 20 FB  PL  FBM flip 1}
    {XMPFA9   p 0.42 20 FAM PL  VIN}
    {XMPFA9L  p 0.42 20 FA  PL  FAM flip 1}
    {XMPFA10  p 0.42 20 FAM PL  VIN}
    {XMPFA10L p 0.42 20 FA  PL  FAM flip 1}
    {XMPFB10  p 0.42 20 FBM PL  VIN}
    {XMPFB10L p 0.42 20 FB  PL  FBM flip 1}
    {XMPFA11  p 0.42 20 FAM PL  VIN}
    {XMPFA11L p 0.42 20 FA  PL  FAM flip 1}
    {XMPFB11  p 0.42 20 FBM PL  VIN}
    {XMPFB11L p 0.42 20 FB  PL  FBM flip 1}
    {XDP4     p 0.42 20 VIN VIN VIN}
}
row mirror_pl_3 {drain top gate top tie bottom} {
    {XDP5     p 0.42 20 VIN VIN VIN}
    {XMPD6    p 0.42 20 PLM PL  VIN}
    {XMPD6L   p 0.42 20 PL  PL  PLM flip 1}
    {XMPFB12  p 0.42 20 FBM PL  VIN}
    {XMPFB12L p 0.42 20 FB  PL  FBM flip 1}
    {XMPFA12  p 0.42 20 FAM PL  VIN}
    {XMPFA12L p 0.42 20 FA  PL  FAM flip 1}
    {XMPD7    p 0.42 20 PLM PL  VIN}
    {XMPD7L   p 0.42 20 PL  PL  PLM flip 1}
    {XMR2c    p 0.42 20 RHM PL  VIN}
    {XMR2cL   p 0.42 20 RH  PL  RHM flip 1}
    {XMPFA13  p 0.42 20 FAM PL  VIN}
    {XMPFA13L p 0.42 20 FA  PL  FAM flip 1}
    {XMPFB13  p 0.42 20 FBM PL  VIN}
    {XMPFB13L p 0.42 20 FB  PL  FBM flip 1}
    {XMPD8    p 0.42 20 PLM PL  VIN}
    {XMPD8L   p 0.42 20 PL  PL  PLM flip 1}
    {XMPFB14  p 0.42 20 FBM PL  VIN}
    {XMPFB14L p 0.42 20 FB  PL  FBM flip 1}
    {XMPFA14  p 0.42 20 FAM PL  VIN}
    {XMPFA14L p 0.42 20 FA  PL  FAM flip 1}
    {XMR2d    p 0.42 20 RHM PL  VIN}
    {XMR2dL   p 0.42 20 RH  PL  RHM flip 1}
    {XMPD9    p 0.42 20 PLM PL  VIN}
    {XMPD9L   p 0.42 20 PL  PL  PLM flip 1}
    {XMPFB15  p 0.42 20 FBM PL  VIN}
    {XMPFB15L p 0.42 20 FB  PL  FBM flip 1}
    {XMPFA15  p 0.42 20 FAM PL  VIN}
    {XMPFA15L p 0.42 20 FA  PL  FAM flip 1}
    {XMPD10   p 0.42 20 PLM PL  VIN}
    {XMPD10L  p 0.42 20 PL  PL  PLM flip 1}
    {XDP6     p 0.42 20 VIN VIN VIN}
}

# output capacitor, replica pair, CG stacks of the output and the comparator,
# bottom mirror with its cascodes
row stacks {drain top gate bottom tie top} {
    {XCO    mim 20 20 O - VSS flip 1}
    {XDN4   n 0.42 20 VSS VSS  VSS}
    {XMREP  n 0.42 20 VIN REF  VCP}
    {XMO1   n 0.42 20 O   CG   OX  flip 1}
    {XMQ1   n 0.42 20 Q   CG   QX  flip 1}
    {XMQ2   n 0.42 20 QX  CG   VSS}
    {XMO2   n 0.42 20 OX  CG   VSS}
    {XMREP2 n 0.42 20 VIN BATS VCP}
    {XDN5   n 0.42 20 VSS VSS  VSS}
    {XMNMA  n 0.84 20 NA2 NA2  NAX gate top}
    {XMNMAL n 0.84 20 NAX NA2  VSS flip 1 gate top}
    {XMNMB  n 0.84 20 NB2 NA2  NBX gate top}
    {XMNMBL n 0.84 20 NBX NA2  VSS flip 1 gate top}
    {XDN3   n 0.84 20 VSS VSS  VSS}
    {XMNCA  n 8    2  NA  NA   NA2 flip 1}
    {XMNCB  n 8    2  O   NA   NB2 flip 1}
}

# EN inverter of the PMOS line kick, the O clear, follower and steal
# switch, then the ARM latch, EOC inverter and hysteresis switch
row logic_low {drain top gate top tie bottom} {
    {XMKN   n 0.5 0.5 ENL  EN   VSS}
    {XMOC   n 0.42 0.5 O   ENL  VSS}
    {XMKP   p 1 0.5   ENL  EN   VIN}
    {XMF    n 4 1     VIN  O    CG   flip 1 gate bottom}
    {XMSW   n 0.84 1  ND   TRK  NS   gate bottom}
    {XML8   n 0.5 0.5 ARM  ARMB VSS}
    {XML1   n 1 0.5   ARMB EN   LX   gate bottom}
    {XML3   n 1 0.5   LX   ARM  VSS  flip 1}
    {XML2   n 1 0.5   LX   EOCB VSS  flip 1}
    {XME1N  n 2 0.5   EOCB EOC  VSS  gate bottom}
    {XMH1N  n 0.5 0.5 HYSB EOC  HX   flip 1 gate bottom}
    {XMH2N  n 0.5 0.5 HX   ARM  VSS}
    {XMH2P  p 0.5 0.5 HYSB ARM  VIN  flip 1}
    {XMH1P  p 0.5 0.5 HYSB EOC  VIN  flip 1 gate bottom}
    {XML7   p 1 0.5   ARM  ARMB VIN}
    {XML6   p 1 0.5   LY   ARM  VIN  flip 1}
    {XML5   p 1 0.5   ARMB EOCB LY}
    {XML4   p 1 0.5   ARMB EN   VIN  gate bottom}
    {XME1P  p 0.42 2  EOCB EOC  VIN  gate bottom}
    {XMRC   p 0.84 10 Q    IB   QH}
    {XMRS   p 0.84 1  QH   HYSB RH   gate bottom}
}

# threshold stage, Schmitt stage and output inverters of the end-of-charge comparator,
# the EN pull-up of Q, the ARM latch capacitors and the QA capacitor
row logic_high {drain top gate top tie bottom} {
    {XCA1   mim 7 7   ARM  -    VSS}
    {XCA2   mim 7 7   ARMB -    VSS}
    {XCQA   mim 5 5   QA   -    VSS}
    {XMQCS  n 0.42 1  QC2  EN   VSS}
    {XMQC2  n 0.42 2  QC1  QC1  QC2}
    {XMQC1  n 0.42 2  Q    Q    QC1}
    {XMQD   n 4 0.5   QA   Q    VSS}
    {XMI1N  n 0.42 2  SNX  QA   VSS  flip 1}
    {XMI1NB n 0.42 2  QB   QA   SNX}
    {XMI1NF n 0.42 1  VIN  QB   SNX}
    {XMI3N  n 0.5 0.5 QN   QB   VSS}
    {XMI2N  n 0.5 0.5 EOC  QN   VSS}
    {XMI2P  p 1 0.5   EOC  QN   VIN}
    {XMI3P  p 1 0.5   QN   QB   VIN}
    {XMI1PF p 0.42 1  VSS  QB   SPX}
    {XMPU   p 0.84 1  Q    EN   VIN}
    {XMI1PB p 0.42 2  QB   QA   SPX}
    {XMI1P  p 0.42 2  SPX  QA   VIN  flip 1}
    {XMQL   p 0.42 2  QA   PL   VIN}
}

# Helpers

proc u {value} {
    return [expr {int(round($value * 200.0))}]
}

proc rect {layer x1 y1 x2 y2} {
    box [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

proc via {kind x y} {
    set half [dict get {1 26 2 28 3 32} $kind]
    box [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    sky130::via${kind}_draw
}

proc metal1_in {x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    select clear
    select area metal1
    set found [select bbox]
    select clear
    return $found
}

proc other {side} {
    return [expr {$side eq "top" ? "bottom" : "top"}]
}

proc by_rank {a b} {
    set ra [lsearch -exact $::net_order $a]
    set rb [lsearch -exact $::net_order $b]
    if {$ra < 0} {
        set ra 1000
    }
    if {$rb < 0} {
        set rb 1000
    }
    return [expr {$ra - $rb}]
}

# Device cells
#
# One cell for each model and size. For a unit turned by 90 degrees the cell
# gives, in internal units, the half width and half height of its abutment box,
# its upper pad and its right gate strip; the other pad and strip are mirrored.

set generator(n) sky130::sky130_fd_pr__nfet_g5v0d10v5
set generator(p) sky130::sky130_fd_pr__pfet_g5v0d10v5
set generator(mim) sky130::sky130_fd_pr__cap_mim_m3_1

proc device_cell {model w l} {
    global generator cells
    set key "$model $w $l"
    if {[info exists cells($key)]} {
        return $cells($key)
    }
    if {$model eq "mim"} {
        set name [magic::gencell_makecell $generator(mim) w $w l $l]
        load $name
        select top cell
        lassign [box values] x1 y1 x2 y2
        set cells($key) [dict create cell $name hw [expr {max(-$x1, $x2)}] hh [expr {max(-$y1, $y2)}]]
        return $cells($key)
    }
    set name [magic::gencell_makecell $generator($model) w $w l $l nf 1 guard 1]
    load $name
    lassign [property FIXED_BBOX] x1 y1 x2 y2
    set half_l [u [expr {$l / 2.0}]]
    set half_w [u [expr {$w / 2.0}]]
    set far 100000
    lassign [metal1_in [expr {$half_l + 1}] -$far $far $far] px1 py1 px2 py2
    lassign [metal1_in -$half_l -$far $half_l [expr {-$half_w - 1}]] gx1 gy1 gx2 gy2
    set cells($key) [dict create cell $name hw $y2 hh $x2 \
        pad [list $py1 $px1 $py2 $px2] gate [list [expr {-$gy2}] $gx1 [expr {-$gy1}] $gx2]]
    return $cells($key)
}

# Placement along the rows
#
# Every terminal becomes a stub into one channel (a row and a side), and every
# net in a channel gets one met2 track there. A row with share 1 takes the top
# channel of the row below as its bottom channel, which only works where the
# stubs from the two sides land on the same net or well apart.

set placed {}
set terminals {}
set channel_nets [dict create]
set row_info [dict create]
set row_below [dict create]

proc channel_of {rowname side} {
    global row_below
    if {$side eq "bottom" && [dict exists $row_below $rowname]} {
        return [list [dict get $row_below $rowname] top]
    }
    return [list $rowname $side]
}

proc add_terminal {rowname side net x offset kind} {
    global channel_nets terminals
    set key [channel_of $rowname $side]
    if {![dict exists $channel_nets $key] || [lsearch -exact [dict get $channel_nets $key] $net] < 0} {
        dict lappend channel_nets $key $net
    }
    lappend terminals [list $rowname $side $net $x $offset $kind $key]
}

set width 0
set previous_row {}
foreach entry $rows {
    lassign $entry rowname options devices
    if {[dict exists $options share] && [dict get $options share]} {
        dict set row_below $rowname $previous_row
    }
    set previous_row $rowname
    set x [u $rule(margin)]
    set previous {}
    set group 0
    set body 0
    set members {}
    foreach device $devices {
        lassign $device name model w l drain gate source
        set extra [lrange $device 7 end]
        set geometry [device_cell $model $w $l]
        set hw [dict get $geometry hw]
        set hh [dict get $geometry hh]

        set gap 0
        if {$previous ne ""} {
            lassign $previous previous_model previous_hh
            if {$model eq "mim" || $previous_model eq "mim"} {
                set gap [u $rule(gap_mim)]
            } elseif {$model ne $previous_model} {
                set gap [u $rule(gap_well)]
            } elseif {$hh != $previous_hh} {
                set gap [u $rule(gap_device)]
            }
            if {[dict exists $extra gap]} {
                set gap [u [dict get $extra gap]]
            }
            if {$gap > 0} {
                incr group
            }
        }
        set cx [expr {$x + $gap + $hw}]
        set x [expr {$cx + $hw}]
        set previous [list $model $hh]
        set body [expr {max($body, $hh)}]
        lappend placed [list $rowname $name $model $geometry $cx]
        lappend members [list $group $model $cx $hw $hh]

        set drain_side [dict get $options drain]
        if {[dict exists $extra flip] && [dict get $extra flip]} {
            set drain_side [other $drain_side]
        }
        set gate_side [dict get $options gate]
        if {[dict exists $extra gate]} {
            set gate_side [dict get $extra gate]
        }
        if {$model eq "mim"} {
            add_terminal $rowname $drain_side $drain [expr {$cx - [u [expr {$w / 4.0}]]}] $hh plate
            add_terminal $rowname [other $drain_side] $source $cx $hh bottom_plate
            continue
        }
        lassign [dict get $geometry pad] px1 py1 px2 py2
        lassign [dict get $geometry gate] gx1 gy1 gx2 gy2
        add_terminal $rowname $drain_side $drain $cx $py1 pad
        add_terminal $rowname [other $drain_side] $source $cx $py1 pad
        add_terminal $rowname $gate_side $gate [expr {$cx + ($gx1 + $gx2) / 2}] $gy2 gate
    }

    # ring ties at both ends of each group
    for {set index 0} {$index <= $group} {incr index} {
        set ends {}
        foreach member $members {
            lassign $member member_group model cx hw hh
            if {$member_group == $index && $model ne "mim"} {
                lappend ends [list $model [expr {$cx - $hw}] [expr {$cx + $hw}] $hh]
            }
        }
        if {$ends eq ""} {
            continue
        }
        set rail [expr {[lindex $ends 0 0] eq "p" ? "VIN" : "VSS"}]
        set side [dict get $options tie]
        add_terminal $rowname $side $rail [lindex $ends 0 1] [lindex $ends 0 3] tie
        add_terminal $rowname $side $rail [lindex $ends end 2] [lindex $ends end 3] tie
    }
    foreach side {bottom top} {
        set key [channel_of $rowname $side]
        if {![dict exists $channel_nets $key]} {
            dict set channel_nets $key {}
        }
    }
    dict set row_info $rowname body $body
    dict set row_info $rowname length $x
    set width [expr {max($width, $x)}]
}

# Track order, with the top plate's track outermost to keep its met3 clear of the MIM
dict for {key nets} $channel_nets {
    dict set channel_nets $key [lsort -command by_rank $nets]
}
foreach terminal $terminals {
    lassign $terminal rowname side net x offset kind key
    if {$kind eq "plate"} {
        set nets [lsearch -all -inline -not -exact [dict get $channel_nets $key] $net]
        dict set channel_nets $key [concat $nets [list $net]]
    }
}

# Stubs of the two rows in a shared channel stay apart unless they carry one net
set shared_channels [lmap below [dict values $row_below] {list $below top}]
set shared {}
foreach terminal $terminals {
    if {[lindex $terminal 6] in $shared_channels} {
        lappend shared $terminal
    }
}
set clashes {}
foreach a $shared {
    lassign $a row_a side_a net_a x_a offset_a kind_a key_a
    foreach b $shared {
        lassign $b row_b side_b net_b x_b offset_b kind_b key_b
        if {$side_a eq "top" && $side_b eq "bottom" && $key_a eq $key_b && $net_a ne $net_b && abs($x_a - $x_b) < [u 0.6]} {
            lappend clashes "$net_a of $row_a and $net_b of $row_b at x [expr {$x_a / 200.0}]"
        }
    }
}
if {$clashes ne ""} {
    error "stubs meet in a shared channel: [join $clashes {, }]"
}

# Spines for the nets that leave their channel and for the ports
set net_channels [dict create]
dict for {key nets} $channel_nets {
    foreach net $nets {
        dict lappend net_channels $net $key
    }
}
set spine_nets {}
foreach net [lsort -command by_rank [lsort [dict keys $net_channels]]] {
    if {[llength [dict get $net_channels $net]] > 1 || $net in $ports} {
        if {$net in $net_order} {
            lappend spine_nets $net
        } else {
            set spine_nets [linsert $spine_nets 0 $net]
        }
    }
}
# Q keeps clear of the spines beside it: at 1 um pitch it took 14 fF from ND
# and 23 fF from VIN over the height of the cell, and the comparator charges it
# with a few nA
set spine_x [dict create]
set x [expr {$width - [u $rule(spine_pitch)] / 2}]
foreach net [lreverse $spine_nets] {
    if {$net in $quiet_spines} {
        set x [expr {$x - [u $rule(spine_clear)]}]
    }
    dict set spine_x $net $x
    set x [expr {$x - [u $rule(spine_pitch)]}]
    if {$net in $quiet_spines} {
        set x [expr {$x - [u $rule(spine_clear)]}]
    }
}
set spine_left [expr {$x + [u $rule(spine_pitch)] / 2}]
puts "spines: $spine_nets"

# Track levels
#
# Each net takes the innermost level of its channel where its span, out to its
# spine if it has one, clears the spans already there. The local middle nodes
# of the series units thus share levels. The top plate keeps a level of its own
# at the outside.
set span [dict create]
set plate_tracks {}
foreach terminal $terminals {
    lassign $terminal rowname side net x offset kind channel
    set key [concat $channel [list $net]]
    set right $x
    if {$kind eq "plate"} {
        set right [expr {$x + [u 0.8]}]
        lappend plate_tracks $key
    }
    if {[dict exists $span $key]} {
        lassign [dict get $span $key] x1 x2
        dict set span $key [list [expr {min($x1, $x)}] [expr {max($x2, $right)}]]
    } else {
        dict set span $key [list $x $right]
    }
}
set track_level [dict create]
set channel_levels [dict create]
dict for {key nets} $channel_nets {
    set levels {}
    foreach net $nets {
        lassign [dict get $span "$key $net"] x1 x2
        if {[dict exists $spine_x $net]} {
            set x1 [expr {min($x1, [dict get $spine_x $net])}]
            set x2 [expr {max($x2, [dict get $spine_x $net])}]
        }
        set found [llength $levels]
        if {"$key $net" ni $plate_tracks} {
            foreach spans $levels index [lsearch -all $levels *] {
                set clear 1
                foreach other $spans {
                    lassign $other o1 o2
                    if {$x1 < $o2 + [u $rule(track_gap)] && $o1 < $x2 + [u $rule(track_gap)]} {
                        set clear 0
                        break
                    }
                }
                if {$clear} {
                    set found $index
                    break
                }
            }
        }
        if {$found == [llength $levels]} {
            lappend levels {}
        }
        lset levels $found [concat [lindex $levels $found] [list [list $x1 $x2]]]
        dict set track_level "$key $net" $found
    }
    dict set channel_levels $key [llength $levels]
}

# Rows and channels from the bottom up

set pitch [u $rule(track_pitch)]
set edge [u $rule(channel_edge)]
proc channel_height {count} {
    global pitch edge
    return [expr {$count == 0 ? $edge : 2 * $edge + ($count - 1) * $pitch}]
}

set y [u $rule(margin)]
set track_y [dict create]
foreach entry $rows {
    set rowname [lindex $entry 0]
    set body [dict get $row_info $rowname body]
    set below [dict get $channel_nets [channel_of $rowname bottom]]
    set above [dict get $channel_nets "$rowname top"]
    if {[dict exists $row_below $rowname]} {
        set bottom_edge $y
    } else {
        set bottom_edge [expr {$y + [channel_height [dict get $channel_levels "$rowname bottom"]]}]
        foreach net $below {
            set index [dict get $track_level "$rowname bottom $net"]
            dict set track_y "$rowname bottom $net" [expr {$bottom_edge - $edge - $index * $pitch}]
        }
    }
    set cy [expr {$bottom_edge + $body}]
    set top_edge [expr {$cy + $body}]
    foreach net $above {
        set index [dict get $track_level "$rowname top $net"]
        dict set track_y "$rowname top $net" [expr {$top_edge + $edge + $index * $pitch}]
    }
    dict set row_info $rowname cy $cy
    set y [expr {$top_edge + [channel_height [dict get $channel_levels "$rowname top"]]}]
    puts [format "%-18s y %7.2f  x to %6.2f  below %d %s  above %d %s" $rowname [expr {$cy / 200.0}] \
        [expr {[dict get $row_info $rowname length] / 200.0}] \
        [dict get $channel_levels [channel_of $rowname bottom]] $below [dict get $channel_levels "$rowname top"] $above]
}
set height [expr {$y + [u $rule(margin)]}]
set width [expr {$width + [u $rule(margin)]}]

# Devices

load kc_core
box 0 0 0 0
foreach item $placed {
    lassign $item rowname name model geometry cx
    set cy [dict get $row_info $rowname cy]
    set cell [dict get $geometry cell]
    if {$model eq "mim"} {
        if {$cx + [dict get $geometry hw] > $spine_left} {
            error "$name would lie under the met3 spines"
        }
        getcell $cell child 0 0 parent $cx $cy
    } else {
        getcell $cell 90 child 0 0 parent $cx $cy
    }
    identify $name
}

# N-wells
#
# One well over each run of p units in a row, so that the wells of unequal
# units merge, and a bridge to a well of the row below where the two would
# stand closer than HV wells may.
set extension [u $rule(nwell_ext)]
set wells {}
foreach entry $rows {
    set rowname [lindex $entry 0]
    set cy [dict get $row_info $rowname cy]
    set runs {}
    set run {}
    foreach item [concat $placed [list {end}]] {
        lassign $item item_row name model geometry cx
        if {$item_row ne $rowname && $item_row ne "end"} {
            continue
        }
        if {$model ne "p"} {
            if {$run ne ""} {
                lappend runs $run
            }
            set run {}
            continue
        }
        set hw [dict get $geometry hw]
        set hh [dict get $geometry hh]
        set unit [list [expr {$cx - $hw - $extension}] [expr {$cy - $hh - $extension}] \
            [expr {$cx + $hw + $extension}] [expr {$cy + $hh + $extension}]]
        if {$run eq ""} {
            set run $unit
        }
        lassign $run x1 y1 x2 y2
        lassign $unit bx1 by1 bx2 by2
        set run [list [expr {min($x1, $bx1)}] [expr {min($y1, $by1)}] [expr {max($x2, $bx2)}] [expr {max($y2, $by2)}]]
    }
    foreach well $runs {
        rect nwell {*}$well
        lassign $well x1 y1 x2 y2
        foreach lower $wells {
            lassign $lower lx1 ly1 lx2 ly2
            if {$y1 - $ly2 < [u $rule(hv_well_space)] && min($x2, $lx2) > max($x1, $lx1)} {
                rect nwell [expr {max($x1, $lx1)}] $ly2 [expr {min($x2, $lx2)}] $y1
            }
        }
    }
    set wells $runs
}

# Stubs and their vias
set half_stub [u 0.13]
set half_gate [u 0.115]
set track_span [dict create]
set track_vias [dict create]
foreach terminal $terminals {
    lassign $terminal rowname side net x offset kind channel
    set cy [dict get $row_info $rowname cy]
    set key [concat $channel [list $net]]
    set ty [dict get $track_y $key]
    set sign [expr {$side eq "top" ? 1 : -1}]
    switch $kind {
        pad {
            rect metal1 [expr {$x - $half_stub}] [expr {$cy + $sign * $offset}] [expr {$x + $half_stub}] $ty
            via 1 $x $ty
        }
        gate {
            rect metal1 [expr {$x - $half_gate}] [expr {$cy + $sign * ($offset - [u 0.2])}] [expr {$x + $half_gate}] $ty
            via 1 $x $ty
        }
        tie {
            # mcon along the ring's contact row at the group's outer edge
            set reach [expr {$offset - [u 0.5]}]
            box [expr {$x - [u 0.085]}] [expr {$cy - $reach}] [expr {$x + [u 0.085]}] [expr {$cy + $reach}]
            sky130::mcon_draw
            rect metal1 [expr {$x - $half_stub}] [expr {$cy + $sign * $reach}] [expr {$x + $half_stub}] $ty
            via 1 $x $ty
        }
        plate {
            # met4 from the top plate past the bottom plate, then via3 and via2
            # side by side onto the track
            if {abs($ty - $cy) - $offset + [u 0.2] - [u 0.165] < [u $rule(mim_clearance)]} {
                error "track $net lies too close to the MIM in row $rowname"
            }
            rect metal4 [expr {$x - [u 0.5]}] [expr {$cy + $sign * ($offset - [u 1.2])}] [expr {$x + [u 0.5]}] $ty
            via 3 $x $ty
            via 2 [expr {$x + [u 0.8]}] $ty
            rect metal3 [expr {$x - [u 0.21]}] [expr {$ty - [u 0.165]}] [expr {$x + [u 0.99]}] [expr {$ty + [u 0.165]}]
            set x [expr {$x + [u 0.8]}]
        }
        bottom_plate {
            rect metal3 [expr {$x - [u 0.5]}] [expr {$cy + $sign * ($offset - [u 1.2])}] [expr {$x + [u 0.5]}] $ty
            via 2 $x $ty
        }
    }
    if {$kind in {pad gate tie}} {
        dict lappend track_vias $key $x
    }
    if {[dict exists $track_span $key]} {
        lassign [dict get $track_span $key] x1 x2
        dict set track_span $key [list [expr {min($x1, $x)}] [expr {max($x2, $x)}]]
    } else {
        dict set track_span $key [list $x $x]
    }
}

# Two vias of one track closer than met1 spacing allows (a narrow unit's pad and
# gate on the same rail) are joined on met1
dict for {key xs} $track_vias {
    set ty [dict get $track_y $key]
    set xs [lsort -integer $xs]
    foreach left [lrange $xs 0 end-1] right [lrange $xs 1 end] {
        if {$right - $left < [u 0.5]} {
            rect metal1 [expr {$left - [u 0.18]}] [expr {$ty - $half_stub}] [expr {$right + [u 0.18]}] [expr {$ty + $half_stub}]
        }
    }
}

# Tracks, each reaching its net's spine
set half_track [expr {[u $rule(track_width)] / 2}]
set spine_ys [dict create]
dict for {key span} $track_span {
    lassign $key rowname side net
    lassign $span x1 x2
    set ty [dict get $track_y $key]
    if {[dict exists $spine_x $net]} {
        set sx [dict get $spine_x $net]
        set x1 [expr {min($x1, $sx)}]
        set x2 [expr {max($x2, $sx)}]
        via 2 $sx $ty
        dict lappend spine_ys $net $ty
    }
    rect metal2 [expr {$x1 - [u 0.2]}] [expr {$ty - $half_track}] [expr {$x2 + [u 0.2]}] [expr {$ty + $half_track}]
}

# Spines, the ports running up to the top edge
set half_spine [expr {[u $rule(spine_width)] / 2}]
foreach net $spine_nets {
    set sx [dict get $spine_x $net]
    set ys [lsort -integer [dict get $spine_ys $net]]
    set y1 [expr {[lindex $ys 0] - [u 0.2]}]
    set y2 [expr {$net in $ports ? $height : [lindex $ys end] + [u 0.2]}]
    rect metal3 [expr {$sx - $half_spine}] $y1 [expr {$sx + $half_spine}] $y2
}

# Port labels at the top ends of the spines
foreach net $ports index [lsearch -all $ports *] {
    set sx [dict get $spine_x $net]
    box [expr {$sx - $half_spine}] [expr {$height - [u 1]}] [expr {$sx + $half_spine}] $height
    label $net center metal3
    port make [expr {$index + 1}]
}

# Outputs
select top cell
lassign [box values] x1 y1 x2 y2
puts [format "kc_core: %.2f um x %.2f um" [expr {($x2 - $x1) / 200.0}] [expr {($y2 - $y1) / 200.0}]]
writeall force
gds write kc_core.gds
quit -noprompt
