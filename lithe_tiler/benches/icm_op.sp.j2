{#- The second method of the icm bench: the same closed loop (feedback factor 1, ideal
    VCVS, CL per side) solved afresh at each of a few input common modes, one operating
    point each (ngspice starts every op from its own initial guess, not from the last
    point of a sweep).
    Writes icm_op_<i>.dat : one row: v(outp) v(outn) (V) at vcms[i].
    Context: netlist, cell, ports, conn, models, seed, vdd, temp, ibias, vocm, cl (F),
    vcms (V, the input CMs). -#}
{%- import "_fda.j2" as f -%}
* lithe-tiler bench icm_op: {{ cell }} ({{ section }} {{ res_section }} {{ cap_section }}, {{ vdd | fmt }} V, {{ temp | fmt }} C)
.include {{ netlist }}
{{ f.libs(models) }}
{{ f.supplies(vdd, ibias, vocm) }}
Vcmi cmi vss DC {{ vcms[0] | fmt }}
Einp inp cmi outp outn -0.5
Einn inn cmi outp outn 0.5
CLp outp vss {{ cl | fmt }}
CLn outn vss {{ cl | fmt }}
{{ f.dut(cell, ports, conn) }}
{{ f.options("") }}
.control{{ f.mc(seed) }}
option temp={{ temp | fmt }}
{%- for v in vcms %}
alter vcmi dc = {{ v | fmt }}
op
echo $&v(outp) $&v(outn) > icm_op_{{ loop.index0 }}.dat
{%- endfor %}
echo {{ end_marker }}
quit
.endc
.end
