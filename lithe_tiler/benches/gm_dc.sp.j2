{#- gm_tot of the input stage by DC: a differential sweep at a few common-mode points.
    Each sweep starts after two op runs at its point (see benches/gm.sp.j2 on convergence).
    Same sources and drain voltages as the gm bench (benches/gm.sp.j2).
    For each common-mode point j it writes gmdc_<j>.dat : vid | idiff_n idiff_p (A), where
    idiff_n = Id1 - Id2 and idiff_p = Id4 - Id3 (the differential currents that add in a
    folded cascode); gm is their derivative at vid = 0 (taken by the caller).
    Context: netlist, cell, ports, lib, section, models (the lines that load the models),
    variation, ibias, vb5, fold_n, fold_p, seed,
    vdd, temp, vcms (V), vid_max (V), vid_step (V). -#}
* lithe-tiler bench gm_dc: differential DC sweeps ({{ section }})
.include {{ netlist }}
{{ models }}
Vvdd vdd 0 DC {{ vdd | fmt }}
Vvss vss 0 DC 0
Iibias ibias vss DC {{ ibias | fmt }}
Vvb5 vb5 vss DC {{ vb5 | fmt }}
Vcm cm vss DC 0
Vd dif vss DC 0
Eip inp cm dif vss 0.5
Ein inn cm dif vss -0.5
Vdn1 dn1 vss DC {{ (vdd - fold_n) | fmt }}
Vdn2 dn2 vss DC {{ (vdd - fold_n) | fmt }}
Vdp1 dp1 vss DC {{ fold_p | fmt }}
Vdp2 dp2 vss DC {{ fold_p | fmt }}
Xdut {{ ports | join(" ") }} {{ cell }}
.control
set wr_singlescale
* convergence aid: 1 TOhm from every node to ground (1 pA/V, far below every current measured)
option rshunt=1e12
setseed {{ seed }}
option temp={{ temp | fmt }}
{%- for vc in vcms %}
alter vcm dc={{ vc | fmt }}
op
op
destroy all
dc vd {{ (-vid_max) | fmt }} {{ vid_max | fmt }} {{ vid_step | fmt }}
let idiff_n = i(vdn2) - i(vdn1)
let idiff_p = i(vdp2) - i(vdp1)
wrdata gmdc_{{ loop.index0 }}.dat idiff_n idiff_p
destroy all
{%- endfor %}
echo {{ end_marker }}
quit
.endc
.end
