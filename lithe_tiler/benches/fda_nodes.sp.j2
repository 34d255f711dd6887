{#- The operating point of the FDA in its closed loop (feedback factor 1 through ideal
    VCVS around the input common mode vcm_in, as the loop-gain bench): every node
    voltage, for the `.nodeset` lines of the small-signal benches that solve the same
    operating point many times (one per AC run or mismatch sample): a start next to the
    solution spares each of them the gmin stepping. A nodeset only starts the Newton
    iteration; each bench converges to its own circuit's solution.
    Writes nodes.dat : a header line of vector names, then one row of values (V, and A
    for branch currents, which the caller drops).
    Context: netlist, cell, ports, conn, models, seed, vdd, temp, ibias, vocm, vcm_in. -#}
{%- import "_fda.j2" as f -%}
* lithe-tiler bench fda_nodes: {{ cell }} ({{ section }} {{ res_section }} {{ cap_section }}, {{ vdd | fmt }} V, {{ temp | fmt }} C)
.include {{ netlist }}
{{ f.libs(models) }}
{{ f.supplies(vdd, ibias, vocm) }}
Vcmi cmi vss DC {{ vcm_in | fmt }}
Einp inp cmi outp outn -0.5
Einn inn cmi outp outn 0.5
{{ f.dut(cell, ports, conn) }}
{{ f.options("") }}
.control{{ f.mc(seed) }}
set wr_singlescale
set wr_vecnames
option temp={{ temp | fmt }}
op
wrdata nodes.dat all
echo {{ end_marker }}
quit
.endc
.end
