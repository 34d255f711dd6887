{#- Second method of the balanced unit's output CM error: the FDA's output CM over its
    input CM with vod held at the unit's level, no resistor in the circuit.
    Ideal VCVS drive the inputs with feedback factor 1 around the input common mode
    v(cmi) and a reference in the feedback, v(inp) - v(inn) = v(ref) - vod, so the
    closed loop holds vod = v(outp) - v(outn) at vod_ref (the unit's vod,
    (r_f / r_in) (vin_p - vin_n)). Two DC sweeps of v(cmi) from VDD/2, one to each
    rail, give the output CM at every input CM; the caller solves the unit's resistor equation
    vicm = (r_f vin_cm + r_in vout_cm(vicm)) / (r_in + r_f) on it.
    Writes bal_cm_<up|dn>.dat : vcmi | v(outp) v(outn) v(inp) v(inn) (V).
    Context: netlist, cell, ports, conn, models, seed, vdd, temp, ibias, vocm, cl (F),
    vod_ref (V), cm_step (V, VDD/2 a whole number of them). -#}
{%- import "_fda.j2" as f -%}
* lithe-tiler bench balanced_cm: {{ cell }} ({{ section }} {{ res_section }} {{ cap_section }}, {{ vdd | fmt }} V, {{ temp | fmt }} C)
.include {{ netlist }}
{{ f.libs(models) }}
{{ f.supplies(vdd, ibias, vocm) }}
Vcmi cmi vss DC {{ (vdd / 2) | fmt }}
Vref ref vss DC {{ vod_ref | fmt }}
Eod od vss outp outn 1
Einp inp cmi ref od 0.5
Einn inn cmi ref od -0.5
CLp outp vss {{ cl | fmt }}
CLn outn vss {{ cl | fmt }}
{{ f.dut(cell, ports, conn) }}
{{ f.options("reltol=1e-5 vntol=1e-9") }}
.control{{ f.mc(seed) }}
set wr_singlescale
option temp={{ temp | fmt }}
save outp outn inp inn
{%- for dir, stop, step in (("up", vdd, cm_step), ("dn", 0, -cm_step)) %}
dc vcmi {{ (vdd / 2) | fmt }} {{ stop | fmt }} {{ step | fmt }}
wrdata bal_cm_{{ dir }}.dat v(outp) v(outn) v(inp) v(inn)
{%- endfor %}
echo {{ end_marker }}
quit
.endc
.end
