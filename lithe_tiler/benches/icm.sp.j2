{#- Output common-mode error of the FDA at its operating point over the input common mode
    0..VDD: the amplifier in its closed loop of feedback factor 1 (ideal VCVS, as the
    loop-gain and supply benches), CL per side, one DC sweep of the input CM from 0 up to
    VDD (continued from the operating point at 0). The figure is the largest
    |(v(outp) + v(outn))/2 - vocm| over the sweep.
    Writes icm.dat : vcm_in | v(outp) v(outn) (V).
    Context: netlist, cell, ports, conn, models, seed, vdd, temp, ibias, vocm, cl (F),
    vcm_step (V, VDD a whole number of them). -#}
{%- import "_fda.j2" as f -%}
* lithe-tiler bench icm: {{ cell }} ({{ section }} {{ res_section }} {{ cap_section }}, {{ vdd | fmt }} V, {{ temp | fmt }} C)
.include {{ netlist }}
{{ f.libs(models) }}
{{ f.supplies(vdd, ibias, vocm) }}
Vcmi cmi vss DC 0
Einp inp cmi outp outn -0.5
Einn inn cmi outp outn 0.5
CLp outp vss {{ cl | fmt }}
CLn outn vss {{ cl | fmt }}
{{ f.dut(cell, ports, conn) }}
{{ f.options("") }}
.control{{ f.mc(seed) }}
set wr_singlescale
option temp={{ temp | fmt }}
save outp outn
dc vcmi 0 {{ vdd | fmt }} {{ vcm_step | fmt }}
wrdata icm.dat v(outp) v(outn)
echo {{ end_marker }}
quit
.endc
.end
