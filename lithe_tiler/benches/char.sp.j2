{#- Device characterisation: one kit MOS kind, several L, swept over VGS and VDS at a few
    VSB and temperatures, read from the compact model's own operating-point values.
    Ideal bench sources only. Source at ground; gate, drain and bulk driven by ideal
    sources with `sign` (+1 nmos, -1 pmos) so every sweep value is a magnitude:
      v(g) = sign*VGS, v(d) = sign*VDS, v(b) = -sign*VSB.
    One device per L, each with its own zero-volt drain source (its terminal current) and
    all on the same gate, drain and bulk nodes: one DC sweep solves every L at once.
    Operating-point values of the OSDI instance `inner` inside the kit subckt (PSP 103):
      ids gm gmb gds vth vdss sid sfl as the model gives them (PSP reports a pmos in n-type
      orientation: positive), and the capacitances as a circuit sees them:
      cgg_t = cgg + cgsol + cgdol, cgs_t = cgs + cgsol, cgd_t = cgd + cgdol,
      cdd_t = cdd + cgdol + cjd (the PSP op cgx/cdd are intrinsic only).
    For temperature k it writes char_t<k>.dat, wr_singlescale, no header:
      v-sweep (= sign*VGS) | vdv vbv | per L i: idt_i ids_i gm_i gmb_i gds_i vth_i vdss_i
      cgg_i cgs_i cgd_i cdd_i sid_i sfl_i
    rows: VSB outer, VDS middle, VGS inner (ascending magnitudes); idt = i(vd<i>), the
    current out of the bench source into the drain (nmos negative, pmos positive).
    Units: V, A, S, F, A^2/Hz (sid white drain-current noise, sfl flicker at 1 Hz).
    Context: lib, section, model, inner, sign, w (um), nf, lengths (um), vgs (stop, step),
    vds (list), vsb (list), temps (list, C). -#}
* lithe-tiler bench char: {{ model }} ({{ section }})
.lib {{ lib }} {{ section }}
Vg g 0 DC 0
Vd d 0 DC 0
Vb b 0 DC 0
{%- for l in lengths %}
Vd{{ loop.index0 }} d{{ loop.index0 }} d DC 0
X{{ loop.index0 }} d{{ loop.index0 }} g 0 b {{ model }} w={{ w | fmt }}u l={{ l | fmt }}u ng={{ nf }} m=1
{%- endfor %}
.control
set wr_singlescale
set appendwrite
save v(d) v(b)
{%- for l in lengths %}
{%- set i = loop.index0 %}
{%- set p = "@n.x" ~ i ~ "." ~ inner %}
save i(vd{{ i }}) {{ p }}[ids] {{ p }}[gm] {{ p }}[gmb] {{ p }}[gds] {{ p }}[vth] {{ p }}[vdss]
save {{ p }}[cgg] {{ p }}[cgs] {{ p }}[cgd] {{ p }}[cdd] {{ p }}[cgsol] {{ p }}[cgdol] {{ p }}[cjd] {{ p }}[sid] {{ p }}[sfl]
{%- endfor %}
{%- for t in temps %}
{%- set k = loop.index0 %}
* ---- temperature {{ k }}: {{ t }} C
option temp={{ t | fmt }}
{%- for vb in vsb %}
alter vb dc={{ (-sign * vb) | fmt }}
foreach vx {% for v in vds %}{{ (sign * v) | fmt }} {% endfor %}
  alter vd dc=$vx
  dc vg 0 {{ (sign * vgs[0]) | fmt }} {{ (sign * vgs[1]) | fmt }}
  let vdv = v(d)
  let vbv = v(b)
{%- for l in lengths %}
{%- set i = loop.index0 %}
{%- set p = "@n.x" ~ i ~ "." ~ inner %}
  let idt_{{ i }} = i(vd{{ i }})
  let cgg_{{ i }} = {{ p }}[cgg] + {{ p }}[cgsol] + {{ p }}[cgdol]
  let cgs_{{ i }} = {{ p }}[cgs] + {{ p }}[cgsol]
  let cgd_{{ i }} = {{ p }}[cgd] + {{ p }}[cgdol]
  let cdd_{{ i }} = {{ p }}[cdd] + {{ p }}[cgdol] + {{ p }}[cjd]
{%- endfor %}
  wrdata char_t{{ k }}.dat vdv vbv
{%- for l in lengths %}
{%- set i = loop.index0 %}
{%- set p = "@n.x" ~ i ~ "." ~ inner %}
+ idt_{{ i }} {{ p }}[ids] {{ p }}[gm] {{ p }}[gmb] {{ p }}[gds] {{ p }}[vth] {{ p }}[vdss]
+ cgg_{{ i }} cgs_{{ i }} cgd_{{ i }} cdd_{{ i }} {{ p }}[sid] {{ p }}[sfl]
{%- endfor %}
  destroy all
end
{%- endfor %}
{%- endfor %}
echo {{ end_marker }}
quit
.endc
.end
