{#- Supply current of the FDA: all current drawn from vdd (the reference current the
    bench sinks from pin ibias flows from vdd through the cell, so it is included),
    with the amplifier in its closed loop (feedback factor 1 through ideal VCVS, as the
    loop-gain bench), over the input common mode 0..VDD by two DC sweeps that start at
    VDD/2 (where the operating point is found most easily) and walk to each rail.
    Beside it, every channel current that leaves the vdd net inside the cell, leaf by leaf
    (the model's ids of each device whose drain or source is on vdd): their sum is the
    second method the supply current is held against.
    Writes, for the sweep up (_up) and down (_dn) from VDD/2:
      supply_<dir>.dat : vcm_in | i_vdd (A) then |ids| of each leaf in `leaves` order (A);
      supply_<dir>_out.dat : vcm_in | v(outp) v(outn) (V).
    Context: netlist, cell, ports, conn, lib, section, res_lib, res_section, cap_lib,
    cap_section, vdd, temp, ibias, vocm, vcm_step (V, VDD/2 a whole number of them), leaves [ngspice paths of the ids
    vectors, @n.xdut...[ids]].
    Optional: nodeset [(node, V)], a start for the operating points (a Monte Carlo
    sample's own closed-loop operating point: its analyses converge from it, not from zero). -#}
{%- import "_fda.j2" as f -%}
* lithe-tiler bench supply: {{ cell }} ({{ section }} {{ res_section }} {{ cap_section }}, {{ vdd | fmt }} V, {{ temp | fmt }} C)
.include {{ netlist }}
{{ f.libs(models) }}
{{ f.supplies(vdd, ibias, vocm) }}
Vcmi cmi vss DC {{ (vdd / 2) | fmt }}
Einp inp cmi outp outn -0.5
Einn inn cmi outp outn 0.5
{{ f.dut(cell, ports, conn) }}
{{ f.options("") }}
{%- for n, v in nodeset | default([]) %}
.nodeset v({{ n }})={{ v | fmt }}
{%- endfor %}
.control{{ f.mc(seed) }}
set wr_singlescale
option temp={{ temp | fmt }}
save vvdd#branch outp outn
{%- for p in leaves %}
save {{ p }}
{%- endfor %}
{%- for dir, stop, step in (("up", vdd, vcm_step), ("dn", 0, -vcm_step)) %}
dc vcmi {{ (vdd / 2) | fmt }} {{ stop | fmt }} {{ step | fmt }}
let i_vdd = -i(vvdd)
{%- for p in leaves %}
let br{{ loop.index0 }} = abs({{ p }})
{%- endfor %}
wrdata supply_{{ dir }}.dat i_vdd{% for p in leaves %} br{{ loop.index0 }}{% endfor %}
wrdata supply_{{ dir }}_out.dat outp outn
{%- endfor %}
echo {{ end_marker }}
quit
.endc
.end
