#!/usr/bin/env python3
"""Operating-point scan of the PNP pair's excess over the five sign-off corners.

A study script, not part of the build: for PNP units per branch n and low-branch
currents I_1, it sweeps the kit's pnp_05v5_W3p40L3p40 pair (bench current
sources, I_2 = I_1/m_r, -40 to 125 C in 15 K steps, one ngspice thread each) at
the corners of the locked specification, each with the model files signoff
includes for it (process, res/cap corner) and with I_1 scaled by that corner's
branch-current factor (the core bench's i1_25C_nA at the corner over tt's, from
the signoff run of commit fec4a66: ss_cold 0.7826, ff_hot 1.2941, sf_cold 0.90,
fs_hot 1.10). It prints the largest output-referred error gain x V_T ln(1/m_r)
x (e - e0)/(1 + e0) with e0 the tt midrange and with e0 centred over all corners.
Usage: python3 char/excess_scan.py INV_MR GAIN  (e.g. 16 5 for chip B).
Decks and ngspice output go to build/excess_scan/.
"""
import os
import subprocess, math, sys
from concurrent.futures import ThreadPoolExecutor
C=os.path.join(os.environ.get('PDK_ROOT','/opt/pdk'),'sky130A','libs.tech','combined')
corners={'tt':('tt','nom','nom','typical__cap_typical',1.0),
 'ss_cold':('ss','high','high','high__cap_high',0.7826),
 'ff_hot':('ff','low','low','low__cap_low',1.2941),
 'sf_cold':('sf','nom','nom','typical__cap_typical',0.9),
 'fs_hot':('fs','nom','nom','typical__cap_typical',1.1)}
def deck(n,i1,c,inv_mr,ratio):
    p,r,cp,rc,f=corners[c]
    L=["pnp scan",".param MC_MM_SWITCH=0",".param MC_PR_SWITCH=0",".param corner_factor=1",".param process_mc_factor=1",".param mismatch_factor=1",
    f".include {C}/continuous/parameters_fet_{p}.spice",f".include {C}/continuous/parameters_res_{r}.spice",f".include {C}/continuous/parameters_cap_{cp}.spice"]
    for m in ('global','fet','bjt','diodes','resistors','capacitors'): L.append(f".include {C}/continuous/models_{m}.spice")
    L+=[f".include {C}/corners/{p}.spice",f".include {C}/corners/{p}/specialized_cells.spice",f".include {C}/rescap/res_{rc}.spice",f".include {C}/rescap/res_{rc}__lin.spice"]
    I1=i1*f; I2=I1*ratio
    L+=["vb vb 0 0.3",f"i1 0 e1 {I1}u",f"i2 0 e2 {I2}u"]
    for k in range(n): L+=[f"x1_{k} 0 vb e1 sky130_fd_pr__pnp_05v5_W3p40L3p40",f"x2_{k} 0 vb e2 sky130_fd_pr__pnp_05v5_W3p40L3p40"]
    L+=[".options reltol=1e-8 vntol=1e-11 abstol=1e-17",".control","set num_threads=1","dc temp -40 125 15","let d=v(e2)-v(e1)","print d",".endc",".end"]
    return "\n".join(L)+"\n"
def run(args):
    n,i1,c,inv_mr,ratio=args
    fn=os.path.join("build","excess_scan",f"s_{n}_{i1}_{c}.sp"); open(fn,"w").write(deck(n,i1,c,inv_mr,ratio))
    out=subprocess.run(["ngspice","-b",fn],capture_output=True,text=True).stdout
    vals=[float(l.split()[2]) for l in out.splitlines() if len(l.split())==3 and l.split()[0].isdigit()]
    return [( -40+15*k, d) for k,d in enumerate(vals)]
if len(sys.argv) != 3:
    sys.exit("usage: python3 char/excess_scan.py INV_MR GAIN")
os.makedirs(os.path.join("build","excess_scan"), exist_ok=True)
inv_mr=int(sys.argv[1]); gain=int(sys.argv[2])
kq=8.617333262e-5
jobs=[]
for n in (3,4,6,8):
  for i1 in (0.1,0.16,0.25,0.35,0.5):
    jobs.append((n,i1))
with ThreadPoolExecutor(6) as ex:
  for n,i1 in jobs:
    res=dict(zip(corners, ex.map(run,[(n,i1,c,inv_mr,inv_mr) for c in corners])))
    e={c:[(t,d/(kq*(t+273.15)*math.log(inv_mr))-1) for t,d in res[c]] for c in res}
    ett=[x for t,x in e['tt']]; e0=(max(ett)+min(ett))/2
    allx=[x for c in e for t,x in e[c]]; e0c=(max(allx)+min(allx))/2
    def maxerr(e0):
        return max(abs(gain*kq*(t+273.15)*math.log(inv_mr)*(x-e0)/(1+e0)*1000) for c in e for t,x in e[c])
    print(f"n={n} i1={i1}: e0tt={e0*100:.3f} err(tt e0)={maxerr(e0):.3f} mV  err(centred e0={e0c*100:.3f})={maxerr(e0c):.3f} mV", flush=True)
