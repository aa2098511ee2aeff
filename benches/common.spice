* REFERENCES
vcm_src vcm_s 0 0.9
rcm vcm_s vcm 100
vrefp_src vrefp_s 0 1.0
rrefp vrefp_s vrefp 100
vrefn_src vrefn_s 0 0.8
rrefn vrefn_s vrefn 100

* REFERENCE CURRENT
* A mirror on its own supply sup_ref, set by each bench, so that a cut reference pulls iref up
* to a real compliance and its current stays out of the vdda figures.
iref_src ref_gate 0 10u
xmref_diode ref_gate ref_gate sup_ref sup_ref sky130_fd_pr__pfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0 mult=1 m=1
xmref_out iref ref_gate sup_ref sup_ref sky130_fd_pr__pfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0 mult=1 m=1
