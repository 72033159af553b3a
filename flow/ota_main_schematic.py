import json
import os
import sys

# device: name, type, D, G, S, B, W, L, comment
P = json.load(open(os.path.join(os.path.dirname(os.path.abspath(__file__)), 'ota_main_sizes.json')))
def s(k): return P[k]

SECTIONS = []
def section(title, devs): SECTIONS.append((title, devs))

section('BIAS', [
 ('MB2','p','VBP','VBP','VDD','VDD','0.5u','8u','pMOS unit, short so VBP comes up within 1 us of wake'),
 ('MB4','p','VBPC','VBPC','VDD','VDD',s('MB4w'),'32u',s('MB4c')),
 ('MB5','p','VBNC','VBP','VDD','VDD','0.5u','8u','pMOS unit into VBNC'),
 ('MB8','p','VREF','VREF','VDD','VDD','1u','40u','1u/40u drops 0.55 V at 25 nA, so steering starts near mid-rail and tracks VDD'),
 ('MB0A','n','IB','IB','VSS','VSS','2u','8u','IB diode, four nMOS units of 25 nA'),
 ('MB0B','n','IB','IB','VSS','VSS','2u','8u','IB diode unit'),
 ('MB0C','n','IB','IB','VSS','VSS','2u','8u','IB diode unit'),
 ('MB0D','n','IB','IB','VSS','VSS','2u','8u','IB diode unit'),
 ('MB1','n','VBP','IB','VSS','VSS','2u','8u','nMOS unit into VBP'),
 ('MB3','n','VBPC','IB','VSS','VSS','2u','8u','nMOS unit into VBPC'),
 ('MB6','n','VBNC','VBNC','VSS','VSS',s('MB6w'),s('MB6l'),s('MB6c')),
 ('MB7','n','VREF','IB','VSS','VSS','2u','8u','nMOS unit into VREF'),
 ('MB9','p','VBN','VBP','VDD','VDD','0.5u','8u','pMOS unit into VBN'),
 ('MB10','n','VBN','VBN','VSS','VSS','4u','24u','same L as M9, M10, so the fold sinks track it over corners'),
])
section('INPUT PAIRS AND TAIL STEERING', [
 ('MT','p','TP','VBP','VDD','VDD',s('MTw'),'8u',s('MTc')),
 ('MP1','p','NF1','INP','TP','TP',s('MPw'),s('MPl'),'64 um2 for offset, W/L of 1 raises VSG so the pair stays saturated at 0.05 V input'),
 ('MP2','p','NF2','INN','TP','TP',s('MPw'),s('MPl'),'matches MP1'),
 ('MSW','p','NS','VREF','TP','TP',s('MPw'),s('MPl'),'same size as MP1, so the tail splits evenly when the input sits at VREF'),
 ('MN1','n','PF1','INP','TN','VSS',s('MNw'),s('MNl'),s('MNc')),
 ('MN2','n','PF2','INN','TN','VSS',s('MNw'),s('MNl'),'matches MN1'),
 ('MS1','n','NS','NS','VSS','VSS','2u','8u','steering mirror input, nMOS unit'),
 ('MS2','n','TN','NS','VSS','VSS',s('MS2w'),'8u',s('MS2c')),
])
section('FOLDED CASCODE', [
 ('M3','p','PF1','O1','VDD','VDD',s('M3w'),s('M3l'),s('M3c')),
 ('M4','p','PF2','O1','VDD','VDD',s('M3w'),s('M3l'),'matches M3'),
 ('M5','p','O1','VBPC','PF1','VDD',s('M5w'),'4u',s('M5c')),
 ('M6','p','OUT','VBPC','PF2','VDD',s('M5w'),'4u','matches M5'),
 ('M7','n','O1','VBNC','NF1','VSS','8u','16u','nMOS cascode, L=16u because nMOS gm/gds stays below 70'),
 ('M8','n','OUT','VBNC','NF2','VSS','8u','16u','matches M7'),
 ('M9','n','NF1','VBN','VSS','VSS',s('M9w'),s('M9l'),s('M9c')),
 ('M10','n','NF2','VBN','VSS','VSS',s('M9w'),s('M9l'),'matches M9'),
])
section('SLEW SENSE PAIRS', [
 ('MTS','p','TPS','VBP','VDD','VDD',s('MTSw'),'8u',s('MTSc')),
 ('MPS1','p','DD','INP','TPS','TPS',s('MPSw'),s('MPSl'),s('MPSc')),
 ('MPS2','p','DA','INN','TPS','TPS',s('MPSw'),s('MPSl'),'matches MPS1'),
 ('MSWS','p','NSS','VREF','TPS','TPS',s('MPSw'),s('MPSl'),'same size as MPS1, steers like MSW'),
 ('MNS1','n','FD','INP','TNS','VSS',s('MNSw'),s('MNSl'),s('MNSc')),
 ('MNS2','n','FU','INN','TNS','VSS',s('MNSw'),s('MNSl'),'matches MNS1'),
 ('MSS1','n','NSS','NSS','VSS','VSS',s('MSSw'),'8u','sense steering mirror input'),
 ('MSS2','n','TNS','NSS','VSS','VSS',s('MSSw'),'8u',s('MSSc')),
 ('MSS3','n','PFS','NSS','VSS','VSS',s('MSS3w'),'8u',s('MSS3c')),
 ('MFS','p','PFS','PFS','VDD','VDD',s('MFw'),'8u','fold source diode'),
 ('MFU','p','FU','PFS','VDD','VDD',s('MF2w'),'8u',s('MF2c')),
 ('MFD','p','FD','PFS','VDD','VDD',s('MF2w'),'8u','matches MFU'),
 ('MCFU','p','DA','VBPC','FU','VDD',s('MCFw'),s('MCFl'),s('MCFc')),
 ('MCFD','p','DD','VBPC','FD','VDD',s('MCFw'),s('MCFl'),'matches MCFU'),
])
section('SLEW COMPARATORS', [
 ('MDA','n','DA','DA','VSS','VSS',s('MDw'),s('MDl'),'up sum diode, INN-side pMOS plus folded INP-side nMOS current'),
 ('MDA2','n','PU','DA','VSS','VSS',s('MD2w'),s('MDl'),s('MD2c')),
 ('MDA3','n','CD','DA','VSS','VSS',s('MD3w'),s('MDl'),s('MD3c')),
 ('MDD','n','DD','DD','VSS','VSS',s('MDw'),s('MDl'),'down sum diode, matches MDA'),
 ('MDD2','n','PD','DD','VSS','VSS',s('MD2w'),s('MDl'),'matches MDA2'),
 ('MDD3','n','CU','DD','VSS','VSS',s('MD3w'),s('MDl'),'matches MDA3'),
 ('MPU','p','PU','PU','VDD','VDD',s('MPUw'),s('MPUl'),'up sum diode on the pMOS side'),
 ('MPU2','p','CU','PU','VDD','VDD',s('MPUw'),s('MPUl'),'sources the up sum into CU'),
 ('MPD','p','PD','PD','VDD','VDD',s('MPUw'),s('MPUl'),'matches MPU'),
 ('MPD2','p','CD','PD','VDD','VDD',s('MPUw'),s('MPUl'),'sources the down sum into CD'),
])
section('SLEW BOOSTERS', [
 ('MSU','n','PBU','CU','BU','VSS',s('MSWw'),s('MSWl'),'switch, W/L of 1/16 keeps its off leakage below 3 nA at ff_hot'),
 ('MLU','n','BU','IB','VSS','VSS',s('MLw'),s('MLl'),s('MLc')),
 ('MPBU','p','PBU','PBU','VDD','VDD',s('MPBw'),s('MPBl'),s('MPBc')),
 ('MBU','p','OUT','PBU','VDD','VDD',s('MPBw'),s('MPBl'),'1:1 pull-up at OUT, off when idle'),
 ('MSD','n','OUT','CD','BD','VSS',s('MSWw'),s('MSWl'),'pull-down switch at OUT, sized as MSU'),
 ('MLD','n','BD','IB','VSS','VSS',s('MLw'),s('MLl'),'matches MLU'),
])
section('POWER-DOWN', [
 ('MD1','p','VBP','ENA','VDD','VDD','0.5u','0.13u','minimum switch'),
 ('MD2','p','VBPC','ENA','VDD','VDD','0.5u','0.13u','minimum switch'),
 ('MD3','p','VREF','ENA','VDD','VDD','0.5u','0.13u','minimum switch'),
 ('MD4','n','IB','ENA_B','VSS','VSS','0.5u','0.13u','minimum switch'),
 ('MD5','n','VBNC','ENA_B','VSS','VSS','0.5u','0.13u','minimum switch'),
 ('MD6','n','NS','ENA_B','VSS','VSS','0.5u','0.13u','minimum switch'),
 ('MD7','p','O1','ENA','VDD','VDD','0.5u','0.13u','minimum switch'),
 ('MD8','n','NSS','ENA_B','VSS','VSS','0.5u','0.13u','minimum switch'),
 ('MD9','n','CU','ENA_B','VSS','VSS','0.5u','0.13u','minimum switch'),
 ('MD10','n','CD','ENA_B','VSS','VSS','0.5u','0.13u','minimum switch'),
 ('MD13','n','VBN','ENA_B','VSS','VSS','0.5u','0.13u','minimum switch'),
])

def spice():
    out = ['.subckt ota_main VDD VSS INP INN OUT IB ENA ENA_B']
    for t, devs in SECTIONS:
        for n,k,D,G,S_,B,W,L,c in devs:
            m = 'sg13_lv_nmos' if k=='n' else 'sg13_lv_pmos'
            out.append(f'X{n} {D} {G} {S_} {B} {m} w={W} l={L} ng=1 m=1')
    out.append('.ends')
    return '\n'.join(out)+'\n'

def sch():
    L = ['v {xschem version=3.4.5 file_version=1.2}','G {}','K {}','V {}','S {}','E {}']
    L.append('T {Written by flow/ota_main_schematic.py from flow/ota_main_sizes.json} -400 -200 0 0 0.3 0.3 {}')
    pins = [('iopin','VDD'),('iopin','VSS'),('ipin','INP'),('ipin','INN'),('opin','OUT'),('ipin','IB'),('ipin','ENA'),('ipin','ENA_B')]
    for i,(sym,lab) in enumerate(pins):
        L.append(f'C {{{sym}.sym}} -400 {40*i} 0 0 {{name=p{i+1} lab={lab}}}')
    lab = 0
    def pin(x,y,name,right):
        nonlocal lab
        lab += 1
        L.append(f'C {{lab_pin.sym}} {x} {y} 0 {1 if right else 0} {{name=l{lab} lab={name}}}')
    y0 = 0
    for t, devs in SECTIONS:
        L.append(f'T {{{t}}} 0 {y0-120} 0 0 0.3 0.3 {{}}')
        for i,(n,k,D,G,S_,B,W,Lg,c) in enumerate(devs):
            x = 450*(i%8); y = y0 + 300*(i//8)
            if k=='n':
                L.append(f'C {{sg13g2_pr/sg13_lv_nmos.sym}} {x} {y} 0 0 {{name={n} l={Lg} w={W} ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}}')
                pin(x-20,y,G,False); pin(x+20,y-30,D,True); pin(x+20,y+30,S_,True); pin(x+20,y,B,True)
            else:
                L.append(f'C {{sg13g2_pr/sg13_lv_pmos.sym}} {x} {y} 0 0 {{name={n} l={Lg} w={W} ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}}')
                pin(x-20,y,G,False); pin(x+20,y-30,S_,True); pin(x+20,y+30,D,True); pin(x+20,y,B,True)
            L.append(f'T {{{c}}} {x+40} {y-70} 0 0 0.2 0.2 {{}}')
        y0 += 300*((len(devs)+7)//8) + 250
    return '\n'.join(L)+'\n'

if __name__ == '__main__':
    if len(sys.argv) != 2:
        sys.exit('usage: ota_main_schematic.py OUTPUT.sch')
    open(sys.argv[1], 'w').write(sch())
