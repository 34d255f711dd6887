{#- gm_tot of the input stage over input common mode, by AC at each point.
    Ideal bench sources only. The four drains are held at the voltages the folding nodes
    will have (N-pair drains at VDD - fold_n, P-pair drains at fold_p).
    Convergence: the first operating point from scratch can end in an unsettled
    "transient op"; every sweep therefore starts after two op runs at its first point
    and walks in small steps (DC upwards, AC downwards); `settle` adds an op before each
    AC point for widely spaced points.
    Differential drive: vid = v(inp) - v(inn) from Vd (AC 1) through two VCVS of +-1/2.
    Per (vdd, temp) point k it writes:
      gm_<k>_op.dat : vcm | i_n i_p i_vdd              (DC sweep of vcm, A)
      gm_<k>_ac.dat : freq | vcm gm_n gm_p             (AC at 1 Hz, S; vid 1 V AC)
    gm_n = d(Id1 - Id2)/dvid, gm_p = d(Id4 - Id3)/dvid: both add into a folded cascode.
    Context: netlist, cell, ports, lib, section, models (the lines that load the models),
    variation (None, or the Monte Carlo draw: then `mc_source` after `setseed seed` draws
    that sample), ibias, vb5, fold_n, fold_p, seed, settle,
    points[{vdd, temp, sweep: (start, stop, step) of the DC sweep, vcms: AC points}]. -#}
* lithe-tiler bench gm: gm_tot over input common mode ({{ section }})
.include {{ netlist }}
{{ models }}
Vvdd vdd 0 DC {{ points[0].vdd | fmt }}
Vvss vss 0 DC 0
Iibias ibias vss DC {{ ibias | fmt }}
Vvb5 vb5 vss DC {{ vb5 | fmt }}
Vcm cm vss DC 0
Vd dif vss DC 0 AC 1
Eip inp cm dif vss 0.5
Ein inn cm dif vss -0.5
Vdn1 dn1 vss DC {{ (points[0].vdd - fold_n) | fmt }}
Vdn2 dn2 vss DC {{ (points[0].vdd - fold_n) | fmt }}
Vdp1 dp1 vss DC {{ fold_p | fmt }}
Vdp2 dp2 vss DC {{ fold_p | fmt }}
Xdut {{ ports | join(" ") }} {{ cell }}
.control
set wr_singlescale
* convergence aid: 1 TOhm from every node to ground (1 pA/V, far below every current measured)
option rshunt=1e12
set appendwrite
setseed {{ seed }}
{%- if variation %}
mc_source
{%- endif %}
{%- for p in points %}
{%- set k = loop.index0 %}
* ---- point {{ k }}: VDD {{ p.vdd }} V, T {{ p.temp }} C
option temp={{ p.temp | fmt }}
alter vvdd dc={{ p.vdd | fmt }}
alter vdn1 dc={{ (p.vdd - fold_n) | fmt }}
alter vdn2 dc={{ (p.vdd - fold_n) | fmt }}
alter vcm dc={{ p.sweep[0] | fmt }}
op
op
destroy all
dc vcm {{ p.sweep[0] | fmt }} {{ p.sweep[1] | fmt }} {{ p.sweep[2] | fmt }}
let i_n = -(i(vdn1) + i(vdn2))
let i_p = i(vdp1) + i(vdp2)
let i_vdd = -i(vvdd)
wrdata gm_{{ k }}_op.dat i_n i_p i_vdd
destroy all
foreach vc {% for v in p.vcms | reverse %}{{ v | fmt }} {% endfor %}
  alter vcm dc=$vc
{%- if settle %}
  op
  destroy all
{%- endif %}
  ac lin 1 1 1
  let vcmv = $vc
  let gm_n = real(i(vdn2) - i(vdn1))
  let gm_p = real(i(vdp2) - i(vdp1))
  wrdata gm_{{ k }}_ac.dat vcmv gm_n gm_p
  destroy all
end
{%- endfor %}
echo {{ end_marker }}
quit
.endc
.end
