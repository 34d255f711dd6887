{#- The FDA as a SAR driver: a unity-gain resistive loop (r_in from each half of a
    differential source, r_f from each output back to the opposite input: outn -> inp,
    outp -> inn), source halves +Vd/2 and -Vd/2 around vocm (ideal VCVS), CL per side.
    With a high loop gain vod = v(outp) - v(outn) follows Vd (r_f = r_in) and the output
    CM stays at vocm.
    Four DC sweeps of Vd, each started by ngspice from its own operating point: up from 0
    to +vend (_up) and from 0 to -vend (_un), continued from the state at Vd = 0; and
    fresh from each end back to 0 (_dp from +vend, _dn from -vend), which find a second
    CM state where the circuit has one.
    Every sweep's first operating point goes straight to gmin stepping (noopiter): from a
    far end plain Newton iterations can wander off and leave ngspice to its transient-op
    fallback, which the runs refuse (sim.py); gmin stepping reaches a true DC solution.
    Writes follow_<up|un|dp|dn>.dat : vd | v(outp) v(outn) (V), in sweep order, for each
    sweep named in `sweeps` (the sign-off: all four; a Monte Carlo sample, whose rows come
    from the sweeps up: up and un).
    Context: netlist, cell, ports, conn, models, seed, vdd, temp, ibias, vocm, cl (F),
    r_in, r_f (Ohm), vend (V, a whole number of vstep), vstep (V), sweeps.
    Optional: nodeset [(node, V)], a start for the operating points (a Monte Carlo
    sample's own closed-loop operating point: its analyses converge from it, not from zero). -#}
{%- import "_fda.j2" as f -%}
* lithe-tiler bench follow: {{ cell }} ({{ section }} {{ res_section }} {{ cap_section }}, {{ vdd | fmt }} V, {{ temp | fmt }} C)
.include {{ netlist }}
{{ f.libs(models) }}
{{ f.supplies(vdd, ibias, vocm) }}
Vd vd vss DC 0
Esp sp vocm vd vss 0.5
Esn sn vocm vd vss -0.5
Rinp sp inp {{ r_in | fmt }}
Rinn sn inn {{ r_in | fmt }}
Rfp outn inp {{ r_f | fmt }}
Rfn outp inn {{ r_f | fmt }}
CLp outp vss {{ cl | fmt }}
CLn outn vss {{ cl | fmt }}
{{ f.dut(cell, ports, conn) }}
{{ f.options("noopiter") }}
{%- for n, v in nodeset | default([]) %}
.nodeset v({{ n }})={{ v | fmt }}
{%- endfor %}
.control{{ f.mc(seed) }}
set wr_singlescale
option temp={{ temp | fmt }}
save outp outn
{%- for name, start, stop, step in (("up", 0, vend, vstep), ("un", 0, -vend, -vstep), ("dp", vend, 0, -vstep), ("dn", -vend, 0, vstep)) if name in sweeps %}
dc vd {{ start | fmt }} {{ stop | fmt }} {{ step | fmt }}
wrdata follow_{{ name }}.dat v(outp) v(outn)
{%- endfor %}
echo {{ end_marker }}
quit
.endc
.end
