import json
import os
import sys

# device: name, type, drain, gate, source, bulk, or name, 'c' or 'r', top, bottom for a MIM capacitor
# or an rhigh resistor;
# W, L and comment come from the size table
SIZES = json.load(open(os.path.join(os.path.dirname(os.path.abspath(__file__)), 'ota_main_sizes.json')))

SECTIONS = []


def section(title, devices):
    rows = []
    for device in devices:
        if device[1] in 'cr':
            device = device[:2] + (device[2], '', device[3], '')
        rows.append(device + tuple(SIZES[device[0]]))
    SECTIONS.append((title, rows))


section('BIAS', [
    ('MB0A', 'n', 'IB', 'IB', 'VSS', 'VSS'),
    ('MB0B', 'n', 'IB', 'IB', 'VSS', 'VSS'),
    ('MB0C', 'n', 'IB', 'IB', 'VSS', 'VSS'),
    ('MB0D', 'n', 'IB', 'IB', 'VSS', 'VSS'),
    ('MB1', 'n', 'VBP', 'IB', 'VSS', 'VSS'),
    ('MB2', 'p', 'VBP', 'VBP', 'VDD', 'VDD'),
    ('MB3', 'n', 'VBPC', 'IB', 'VSS', 'VSS'),
    ('MB4', 'p', 'SB4', 'VBPC', 'VDD', 'VDD'),
    ('MB5', 'p', 'VBNC', 'VBP', 'VDD', 'VDD'),
    ('MB6', 'n', 'VBNC', 'VBNC', 'VSS', 'VSS'),
    ('MB7', 'n', 'VREF', 'IB', 'VSS', 'VSS'),
    ('MB8', 'p', 'SB8', 'VREF', 'VDD', 'VDD'),
])
section('WAKE KICKS', [
    ('RKA', 'r', 'ENA', 'KA'),
    ('RKB', 'r', 'ENA_B', 'KB'),
    ('CKI', 'c', 'KA', 'IB'),
    ('CKP', 'c', 'KB', 'VBP'),
    ('CKN', 'c', 'KA', 'VBNC'),
    ('CKO', 'c', 'KB', 'O1'),
    ('CKC', 'c', 'KB', 'VBPC'),
    ('CKR', 'c', 'KB', 'VREF'),
])
section('INPUT PAIRS AND TAIL STEERING', [
    ('MT', 'p', 'TP', 'VBP', 'VDD', 'VDD'),
    ('MP1', 'p', 'NF1', 'INP', 'TP', 'VDD'),
    ('MP2', 'p', 'NF2', 'INN', 'TP', 'VDD'),
    ('MSW', 'p', 'NS', 'VREF', 'TP', 'VDD'),
    ('MN1', 'n', 'PF1', 'INP', 'TN', 'VSS'),
    ('MN2', 'n', 'PF2', 'INN', 'TN', 'VSS'),
    ('MS1', 'n', 'NS', 'NS', 'VSS', 'VSS'),
    ('MS2', 'n', 'TN', 'NS', 'VSS', 'VSS'),
])
section('FOLDED CASCODE', [
    ('M3', 'p', 'PF1', 'O1', 'VDD', 'VDD'),
    ('M4', 'p', 'PF2', 'O1', 'VDD', 'VDD'),
    ('M5', 'p', 'O1', 'VBPC', 'PF1', 'VDD'),
    ('M6', 'p', 'OI', 'VBPC', 'PF2', 'VDD'),
    ('M7', 'n', 'O1', 'VBNC', 'NF1', 'VSS'),
    ('M8', 'n', 'OI', 'VBNC', 'NF2', 'VSS'),
    ('M9', 'n', 'NF1', 'IB', 'VSS', 'VSS'),
    ('M10', 'n', 'NF2', 'IB', 'VSS', 'VSS'),
])
section('SLEW SENSE PAIRS', [
    ('MTS', 'p', 'TPS', 'VBP', 'VDD', 'VDD'),
    ('MPS1', 'p', 'DD', 'INP', 'TPS', 'TPS'),
    ('MPS2', 'p', 'DA', 'INN', 'TPS', 'TPS'),
    ('MSWS', 'p', 'NSS', 'VREF', 'TPS', 'TPS'),
    ('MNS1', 'n', 'FD', 'INP', 'TNS', 'VSS'),
    ('MNS2', 'n', 'FU', 'INN', 'TNS', 'VSS'),
    ('MSS1', 'n', 'NSS', 'NSS', 'VSS', 'VSS'),
    ('MSS2', 'n', 'TNS', 'NSS', 'VSS', 'VSS'),
    ('MSS3', 'n', 'PFS', 'NSS', 'VSS', 'VSS'),
    ('MFK', 'n', 'PFS', 'IB', 'VSS', 'VSS'),
    ('MFS', 'p', 'PFS', 'PFS', 'VDD', 'VDD'),
    ('MFU', 'p', 'FU', 'PFS', 'VDD', 'VDD'),
    ('MFD', 'p', 'FD', 'PFS', 'VDD', 'VDD'),
    ('MCFU', 'p', 'DA', 'VBPC', 'FU', 'VDD'),
    ('MCFD', 'p', 'DD', 'VBPC', 'FD', 'VDD'),
])
section('SLEW EXCESS', [
    ('MDA', 'n', 'DA', 'DA', 'VSS', 'VSS'),
    ('MDA2', 'n', 'PU', 'DA', 'VSS', 'VSS'),
    ('MDA3', 'n', 'CD', 'DA', 'VSS', 'VSS'),
    ('MDD', 'n', 'DD', 'DD', 'VSS', 'VSS'),
    ('MDD2', 'n', 'PD', 'DD', 'VSS', 'VSS'),
    ('MDD3', 'n', 'CU', 'DD', 'VSS', 'VSS'),
    ('MPU', 'p', 'PU', 'PU', 'VDD', 'VDD'),
    ('MPU2', 'p', 'CU', 'PU', 'VDD', 'VDD'),
    ('MPD', 'p', 'PD', 'PD', 'VDD', 'VDD'),
    ('MPD2', 'p', 'CD', 'PD', 'VDD', 'VDD'),
    ('MEU', 'n', 'CU', 'CU', 'VSS', 'VSS'),
    ('MED', 'n', 'CD', 'CD', 'VSS', 'VSS'),
])
section('SLEW BOOSTERS', [
    ('MSU', 'n', 'PBU', 'CU', 'VSS', 'VSS'),
    ('MPBU', 'p', 'PBU', 'PBU', 'VDD', 'VDD'),
    ('MBU', 'p', 'OI', 'PBU', 'VDD', 'VDD'),
    ('MPBK', 'p', 'PBU', 'VBP', 'VDD', 'VDD'),
    ('MSD', 'n', 'OI', 'CD', 'VSS', 'VSS'),
])
section('OUTPUT SWITCH', [
    ('MON', 'n', 'OUT', 'ENA', 'OI', 'VSS'),
    ('MOP', 'p', 'OUT', 'ENA_B', 'OI', 'VDD'),
])
section('POWER-DOWN', [
    ('MD1', 'p', 'VBP', 'ENA', 'VDD', 'VDD'),
    ('MD4', 'n', 'IB', 'ENA_B', 'VSS', 'VSS'),
    ('MD6', 'n', 'NS', 'ENA_B', 'VSS', 'VSS'),
    ('MD8', 'n', 'NSS', 'ENA_B', 'VSS', 'VSS'),
    ('MD9', 'n', 'CU', 'ENA_B', 'VSS', 'VSS'),
    ('MD10', 'n', 'CD', 'ENA_B', 'VSS', 'VSS'),
    ('MD5', 'n', 'VBNC', 'ENA_B', 'VSS', 'VSS'),
    ('MS4', 'p', 'VBPC', 'ENA_B', 'SB4', 'VDD'),
    ('MS8', 'p', 'VREF', 'ENA_B', 'SB8', 'VDD'),
    ('MD11', 'p', 'PFS', 'ENA', 'VDD', 'VDD'),
    ('MD12', 'p', 'VBPC', 'ENA', 'VDD', 'VDD'),
    ('MD13', 'p', 'VREF', 'ENA', 'VDD', 'VDD'),
    ('MD14', 'p', 'O1', 'ENA', 'VDD', 'VDD'),
])


def spice():
    out = ['.subckt ota_main VDD VSS INP INN OUT IB ENA ENA_B']
    for title, devices in SECTIONS:
        for name, kind, drain, gate, source, bulk, width, length, comment in devices:
            if kind == 'c':
                out.append(f'X{name} {drain} {source} cap_cmim w={width} l={length} m=1')
                continue
            if kind == 'r':
                out.append(f'X{name} {drain} {source} VSS rhigh w={width} l={length} m=1 b=0')
                continue
            model = 'sg13_lv_nmos' if kind == 'n' else 'sg13_lv_pmos'
            out.append(f'X{name} {drain} {gate} {source} {bulk} {model} w={width} l={length} ng=1 m=1')
    out.append('.ends')
    return '\n'.join(out) + '\n'


def sch():
    lines = ['v {xschem version=3.4.5 file_version=1.2}', 'G {}', 'K {}', 'V {}', 'S {}', 'E {}']
    lines.append('T {Written by flow/ota_main_schematic.py from flow/ota_main_sizes.json} -400 -200 0 0 0.3 0.3 {}')
    pins = [('iopin', 'VDD'), ('iopin', 'VSS'), ('ipin', 'INP'), ('ipin', 'INN'), ('opin', 'OUT'),
            ('ipin', 'IB'), ('ipin', 'ENA'), ('ipin', 'ENA_B')]
    for index, (symbol, label) in enumerate(pins):
        lines.append(f'C {{{symbol}.sym}} -400 {40 * index} 0 0 {{name=p{index + 1} lab={label}}}')
    labels = 0

    def pin(x, y, net, right):
        nonlocal labels
        labels += 1
        lines.append(f'C {{lab_pin.sym}} {x} {y} 0 {1 if right else 0} {{name=l{labels} lab={net}}}')

    top = 0
    for title, devices in SECTIONS:
        lines.append(f'T {{{title}}} 0 {top - 120} 0 0 0.3 0.3 {{}}')
        for index, (name, kind, drain, gate, source, bulk, width, length, comment) in enumerate(devices):
            x = 450 * (index % 8)
            y = top + 300 * (index // 8)
            if kind in 'cr':
                if kind == 'c':
                    lines.append(f'C {{sg13g2_pr/cap_cmim.sym}} {x} {y} 0 0 '
                                 f'{{name={name} model=cap_cmim w={width} l={length} m=1 spiceprefix=X}}')
                else:
                    lines.append(f'C {{sg13g2_pr/rhigh.sym}} {x} {y} 0 0 '
                                 f'{{name={name} w={width} l={length} model=rhigh body=VSS spiceprefix=X b=0 m=1}}')
                pin(x, y - 30, drain, True)
                pin(x, y + 30, source, True)
                lines.append(f'T {{{comment}}} {x + 40} {y - 70} 0 0 0.2 0.2 {{}}')
                continue
            model = 'sg13_lv_nmos' if kind == 'n' else 'sg13_lv_pmos'
            lines.append(f'C {{sg13g2_pr/{model}.sym}} {x} {y} 0 0 '
                         f'{{name={name} l={length} w={width} ng=1 m=1 model={model} spiceprefix=X}}')
            pin(x - 20, y, gate, False)
            if kind == 'n':
                pin(x + 20, y - 30, drain, True)
                pin(x + 20, y + 30, source, True)
            else:
                pin(x + 20, y - 30, source, True)
                pin(x + 20, y + 30, drain, True)
            pin(x + 20, y, bulk, True)
            lines.append(f'T {{{comment}}} {x + 40} {y - 70} 0 0 0.2 0.2 {{}}')
        top += 300 * ((len(devices) + 7) // 8) + 250
    return '\n'.join(lines) + '\n'


if __name__ == '__main__':
    if len(sys.argv) != 2:
        sys.exit('usage: ota_main_schematic.py OUTPUT.sch')
    open(sys.argv[1], 'w').write(sch())
