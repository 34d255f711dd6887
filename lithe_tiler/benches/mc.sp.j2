{#- Monte Carlo of the input stage: gm over common mode and input offset, one sample per
    seed.
    Models: `models`, the lines gm.model_lines gives for `variation`: the corner's
    `_mismatch` section (local variation of every leaf), or global (process) and local
    variation together (the kit's `_stat` section with the `_mismatch` models; the
    whole-FDA benches load the same lines, so one seed draws the same global parameters).
    Seeding that reproduces: `setseed N` then `mc_source` inside one .control loop (the
    agauss/gauss draws happen when the netlist is parsed, so `mc_source` re-parses it per
    sample; a sample's draw does not depend on the samples before it in the loop).
    Per sample s (its own seed):
      mc_m.dat / mc_p.dat : vcm | smp itot i_vdd   DC sweep of Vcm at vid = -dv / +dv;
                            itot = (Id1 - Id2) + (Id4 - Id3) (A), gm_tot = d itot / d vid
      mc_off.dat          : vid | smp itot         DC sweep of vid at Vcm = vcm_off; the
                            input offset is the vid where itot crosses zero
    Same sources and drain voltages as benches/gm.sp.j2; VDD and temperature fixed.
    (The whole FDA's Monte Carlo measures its own input stage with benches/mc_gm.sp.j2.)
    Context: netlist, cell, ports, models, variation, ibias, vb5, fold_n, fold_p, vdd,
    temp, seeds, step, dv, vcm_off, off_span, off_step. -#}
* lithe-tiler bench mc: Monte Carlo of the input stage ({{ variation }})
.include {{ netlist }}
{{ models }}
* convergence aid: 1 TOhm from every node to ground (1 pA/V, far below every current measured)
.option rshunt=1e12
.temp {{ temp | fmt }}
Vvdd vdd 0 DC {{ vdd | fmt }}
Vvss vss 0 DC 0
Iibias ibias vss DC {{ ibias | fmt }}
Vvb5 vb5 vss DC {{ vb5 | fmt }}
Vcm cm vss DC {{ vdd | fmt }}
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
set appendwrite
foreach s {% for s in seeds %}{{ s }} {% endfor %}
  setseed $s
  mc_source
  op
  op
  destroy all
  alter vd dc={{ (-dv) | fmt }}
  dc vcm 0 {{ vdd | fmt }} {{ step | fmt }}
  let smp = 0*v(cm) + $s
  let itot = i(vdn2) - i(vdn1) + i(vdp2) - i(vdp1)
  let i_vdd = -i(vvdd)
  wrdata mc_m.dat smp itot i_vdd
  destroy all
  alter vd dc={{ dv | fmt }}
  dc vcm 0 {{ vdd | fmt }} {{ step | fmt }}
  let smp = 0*v(cm) + $s
  let itot = i(vdn2) - i(vdn1) + i(vdp2) - i(vdp1)
  let i_vdd = -i(vvdd)
  wrdata mc_p.dat smp itot i_vdd
  destroy all
  alter vd dc=0
  alter vcm dc={{ vcm_off | fmt }}
  dc vd {{ (-off_span) | fmt }} {{ off_span | fmt }} {{ off_step | fmt }}
  let smp = 0*v(dif) + $s
  let itot = i(vdn2) - i(vdn1) + i(vdp2) - i(vdp1)
  wrdata mc_off.dat smp itot
  destroy all
end
echo {{ end_marker }}
quit
.endc
.end
