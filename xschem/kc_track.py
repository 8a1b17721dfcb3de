#!/usr/bin/env python3
"""Writes xschem/kc_track.sch, which is generated: edit this script and run it, not the sheet."""
from pathlib import Path
import sys

P = dict(
    bias_w=1, bias_l=20,        # PMOS unit of the IB mirror
    nb_w=1.5, nb_l=10,            # NMOS unit of the bias sink
    in_w=40, in_l=2, in_nf=4,   # input devices
    ld_w=1, ld_l=10,            # first-stage load
    p2_w=40, p2_l=0.5, p2_nf=4, # second stage
    cc=18, cff=16,              # MIM sides, um
    ru_w=0.35, ru_l=340,        # unit resistor
    rb_l=725,                   # cell divider unit, about twice ru_l against the 50 nA stack
    tail=3,                     # tail units
    bleed_l=20,                 # L of the load keep-alive sinks, 0 for none
    rz_l=340,                     # Miller zero resistor length, 0 for none
)
for arg in sys.argv[1:]:
    k, v = arg.split('=')
    P[k] = float(v) if '.' in v else int(v)

out = []
lab = [0]
def w(s): out.append(s)

MOS_EXTRA = ('ad="\'int((nf+1)/2) * W/nf * 0.29\'"\n'
             'pd="\'2*int((nf+1)/2) * (W/nf + 0.29)\'"\n'
             'as="\'int((nf+2)/2) * W/nf * 0.29\'"\n'
             'ps="\'2*int((nf+2)/2) * (W/nf + 0.29)\'"\n'
             'nrd="\'0.29 / W\'" nrs="\'0.29 / W\'"\n')

def pin(x, y, net, right=True):
    lab[0] += 1
    w(f'C {{lab_pin.sym}} {x} {y} 0 {1 if right else 0} {{name=l{lab[0]} lab={net}}}')

def note(x, y, text, size=0.2):
    w(f'T {{{text}}} {x} {y} 0 0 {size} {size} {{}}')

def mos(kind, x, y, name, d, g, s, b, W, L, nf=1, text=None):
    model = f'{kind}fet_g5v0d10v5'
    w(f'C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 {{name={name} L={L} W={W} nf={nf} mult=1\n'
      + MOS_EXTRA + f'sa=0 sb=0 sd=0 model={model} spiceprefix=X}}')
    top, bottom = (d, s) if kind == 'n' else (s, d)
    pin(x + 20, y - 30, top)
    pin(x + 20, y + 30, bottom)
    pin(x - 20, y, g, right=False)
    pin(x + 20, y, b)
    if text:
        note(x + 40, y - 60, text)

def res(x, y, name, top, bottom, text=None, length=None):
    w(f'C {{sky130_fd_pr/res_high_po.sym}} {x} {y} 0 0 {{name={name} W={P["ru_w"]} L={length or P["ru_l"]} '
      f'model=res_high_po spiceprefix=X mult=1}}')
    pin(x, y - 30, top)
    pin(x, y + 30, bottom)
    pin(x - 20, y, 'VSS', right=False)
    if text:
        note(x + 40, y - 60, text)

def mim(x, y, name, top, bottom, side, text=None):
    w(f'C {{sky130_fd_pr/cap_mim_m3_1.sym}} {x} {y} 0 0 {{name={name} model=cap_mim_m3_1 W={side} L={side} '
      f'MF=1 spiceprefix=X}}')
    pin(x, y - 30, top)
    pin(x, y + 30, bottom)
    if text:
        note(x + 40, y - 60, text)

def capa(x, y, name, net, value):
    w(f'C {{capa.sym}} {x} {y} 0 0 {{name={name} m=1 value={value}}}')
    pin(x, y - 30, net)
    pin(x, y + 30, 'VSS')
    note(x + 40, y - 60, 'wire estimate')

w('v {xschem version=3.4.5 file_version=1.2}')
for k in 'GKVSE':
    w(k + ' {}')

pins = [('iopin', 'VIN'), ('iopin', 'VSS'), ('iopin', 'BAT'), ('ipin', 'VBG'), ('ipin', 'EN'),
        ('ipin', 'ENB'), ('ipin', 'IBIAS'), ('opin', 'VSET')]
for i, (sym, net) in enumerate(pins):
    w(f'C {{{sym}.sym}} -600 {-400 + 40 * i} 0 0 {{name=p{i + 1} lab={net}}}')
note(-600, -520, 'kc_track: VSET = max(BAT + 0.45 V, 3.8 V) / 2 with EN high, VSS with EN low')

bw, bl = P['bias_w'], P['bias_l']
nw, nl = P['nb_w'], P['nb_l']

# bias
y = -200
note(-200, y - 120, 'bias', 0.4)
mos('n', -400, y, 'MSB', 'IB', 'IBIAS', 'SX', 'VSS', 0.84, 20,
    text='100 nA copy of the IBIAS diode, as the kc_bias copies, kept here so that kc_bias keeps its devices')
mos('n', -200, y, 'MSBL', 'SX', 'IBIAS', 'VSS', 'VSS', 0.84, 20, text='lower half of the copy')
mos('p', 0, y, 'MPB', 'PG', 'PG', 'VIN', 'VIN', bw, bl, text='IB diode, 100 nA, L 20 um for the I_HR match')
mos('p', 200, y, 'MPBC', 'IB', 'IB', 'PG', 'VIN', bw, bl,
    text='stacked diode biases the cascode, and MPH then sees the VSD of MPB')
mos('p', 400, y, 'MPH', 'HS', 'PG', 'VIN', 'VIN', bw, bl,
    text='I_HR, 50 nA into the tap: two units in series against the diode, so the cell divider can be twice as long')
mos('p', 500, y, 'MPH2', 'HC', 'PG', 'HS', 'VIN', bw, bl, text='second unit of the I_HR stack')
mos('p', 600, y, 'MPHC', 'HR', 'IB', 'HC', 'VIN', bw, bl, text='cascode')
mos('n', 800, y, 'MNH', 'HR', 'EN', 'TAP', 'VSS', 1, 1,
    text='cuts I_HR with EN low and keeps the cell off the PMOS drain junction while VIN is 0 V')
mos('p', 1000, y, 'MPN', 'NB', 'PG', 'VIN', 'VIN', bw, bl, text='copy into the NMOS diode')
mos('n', 1200, y, 'MNB', 'NB', 'NB', 'VSS', 'VSS', nw, nl, text='NMOS diode')
mos('n', 1400, y, 'MNT', 'TS', 'NB', 'VSS', 'VSS', P['tail'] * nw, nl, nf=P['tail'],
    text=f"tail, {P['tail']} units ({P['tail'] * 100} nA) for slew rate")
mos('n', 1600, y, 'MNTS', 'TAIL', 'EN', 'TS', 'VSS', 2, 1, text='tail switch')
mos('n', 1800, y, 'MNS', 'VSET', 'NB', 'VSS', 'VSS', nw, nl, text='second-stage sink, 100 nA')

# cell divider: 13 units from BAT to the tap, 6 to the foot
y = 200
note(-200, y - 120, 'cell divider', 0.4)
nets = ['BAT'] + [f'B{i}' for i in range(1, 13)] + ['TAP'] + [f'F{i}' for i in range(1, 6)] + ['FOOT']
res(0, y, 'RBD1', 'VSS', 'VSS', 'dummy', length=P['rb_l'])
for i in range(19):
    text = None
    if i == 0:
        text = 'unit 723 kohm, about twice the feedback unit, so the divider draws 0.3 uA from a 4.2 V cell. The 50 nA stack runs 7 % low, so V_HR is centred by this length'
    elif i == 13:
        text = '6 units to the foot, R_th 4.105 units'
    res(200 * (i + 1), y, f'RB{i + 1}', nets[i], nets[i + 1], text, length=P['rb_l'])
res(200 * 20, y, 'RBD2', 'VSS', 'VSS', 'dummy', length=P['rb_l'])
mos('n', 200 * 21, y, 'MNF', 'FOOT', 'EN', 'VSS', 'VSS', 2, 1, text='foot switch, no cell current with EN low')

# feedback divider: 7 units from VSET to FB, 12 to VSS
y = 600
note(-200, y - 120, 'feedback divider', 0.4)
nets = ['VSET'] + [f'U{i}' for i in range(1, 7)] + ['FB'] + [f'L{i}' for i in range(1, 12)] + ['VSS']
res(0, y, 'RFD1', 'VSS', 'VSS', 'dummy')
for i in range(19):
    text = None
    if i == 0:
        text = '7 units above FB'
    elif i == 7:
        text = '12 units below FB, VSET is 19/12 of the winning input'
    res(200 * (i + 1), y, f'RF{i + 1}', nets[i], nets[i + 1], text)
res(200 * 20, y, 'RFD2', 'VSS', 'VSS', 'dummy')
mim(200 * 21, y, 'CFF', 'VSET', 'FB', P['cff'],
    text='0.5 pF feed-forward keeps FB up with VSET while slewing')

# amplifier
y = 1000
note(-200, y - 120, 'first stage', 0.4)
iw, il, inf = P['in_w'], P['in_l'], P['in_nf']
mos('n', 0, y, 'M1T', 'O1', 'TAP', 'TAIL', 'VSS', iw, il, inf,
    text='W/L 20 for weak inversion, where the lower of TAP and VBG drops out. 80 um^2 for offset')
mos('n', 200, y, 'M1V', 'O1', 'VBG', 'TAIL', 'VSS', iw, il, inf, text='VBG side, matched')
mos('n', 400, y, 'M1F', 'DA', 'FB', 'TAIL', 'VSS', iw, il, inf, text='feedback side, matched')
mos('p', 600, y, 'MLD', 'DA', 'DA', 'VIN', 'VIN', P['ld_w'], P['ld_l'],
    text='load diode, strong inversion for low offset')
mos('p', 800, y, 'MLO', 'O1', 'DA', 'VIN', 'VIN', P['ld_w'], P['ld_l'], text='load copy')
if P['bleed_l']:
    mos('n', 1000, y, 'MKD', 'DA', 'NB', 'VSS', 'VSS', nw, P['bleed_l'],
        text='keep-alive holds DA biased while FB is starved, for a clean end of slewing')
    mos('n', 1200, y, 'MKO', 'O1', 'NB', 'VSS', 'VSS', nw, P['bleed_l'], text='matched keep-alive on O1')

y = 1400
note(-200, y - 120, 'second stage', 0.4)
mos('p', 0, y, 'MP2', 'VSET', 'O1', 'VIN', 'VIN', P['p2_w'], P['p2_l'], P['p2_nf'],
    text='near weak inversion at 3 uA for gm, short L for a light O1')
if P['rz_l']:
    w(f'C {{sky130_fd_pr/res_high_po.sym}} 200 {y} 0 0 {{name=RZ W={P["ru_w"]} L={P["rz_l"]} '
      f'model=res_high_po spiceprefix=X mult=1}}')
    pin(200, y - 30, 'O1')
    pin(200, y + 30, 'CZ')
    pin(180, y, 'VSS', right=False)
    note(240, y - 60, 'one unit puts the Miller zero near the output pole')
    mim(400, y, 'CC', 'CZ', 'VSET', P['cc'], text='Miller, 0.65 pF')
else:
    mim(400, y, 'CC', 'O1', 'VSET', P['cc'], text='Miller, 0.65 pF')
mos('p', 600, y, 'MPU', 'O1', 'EN', 'VIN', 'VIN', 1, 0.5, text='holds MP2 off with EN low')
mos('n', 800, y, 'MND', 'VSET', 'ENB', 'VSS', 'VSS', 1, 0.5, text='VSET to VSS with EN low')

y = 1800
note(-200, y - 120, 'wire estimates', 0.4)
for i, (net, val) in enumerate([('TAP', '10f'), ('FB', '10f'), ('O1', '10f'), ('VSET', '20f'),
                                ('VBG', '10f'), ('IB', '20f')]):
    capa(200 * i, y, f'Cw{i + 1}', net, val)

note(-600, -580, 'generated by xschem/kc_track.py')
Path(__file__).with_suffix('.sch').write_text('\n'.join(out) + '\n')
