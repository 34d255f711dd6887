{#- Second method of the CMRR row: the DC step. The circuit of benches/cmrr.sp.j2
    (closed loop, feedback factor 1), one mismatch sample drawn by _fda.j2's mc(seed)
    (the same seed gives the same sample as the cmrr bench's loop: the callers compare
    the output offset first). The input common mode is stepped by +-dv around vcm_in in
    one DC sweep; the slope of vod over the step is 1 / CMRR (signed), the AC figure's
    DC counterpart. Tight tolerances: vod moves by a few uV.
    Writes ((scale): the operating point's first vector, which wrdata writes first):
      cmrrdc_op.dat : one row: (scale) vod voc (V: output offset and output CM)
      cmrrdc_cm.dat : vcm_in | vod (V), three points
    Context: netlist, cell, ports, conn, models, seed, nodeset [(node, V)], vdd, temp,
    ibias, vocm, vcm_in, cl (F), dv (V). -#}
{%- import "_fda.j2" as f -%}
* lithe-tiler bench cmrr_dc: {{ cell }} ({{ section }} {{ res_section }} {{ cap_section }}, {{ vdd | fmt }} V, {{ temp | fmt }} C)
.include {{ netlist }}
{{ f.libs(models) }}
{{ f.supplies(vdd, ibias, vocm) }}
Vcmi cmi vss DC {{ vcm_in | fmt }}
Einp inp cmi outp outn -0.5
Einn inn cmi outp outn 0.5
CLp outp vss {{ cl | fmt }}
CLn outn vss {{ cl | fmt }}
{{ f.dut(cell, ports, conn) }}
{%- for n, v in nodeset %}
.nodeset v({{ n }})={{ v | fmt }}
{%- endfor %}
* node voltages to 1e-7 relative; currents to 1e-14 A (1e-16 A is below what the slow CM
* path's integrating node resolves: Newton then fails over to an unsettled transient op)
{{ f.options("reltol=1e-7 vntol=1e-12 abstol=1e-14") }}
.control{{ f.mc(seed) }}
set wr_singlescale
option temp={{ temp | fmt }}
op
let vod0 = v(outp) - v(outn)
let voc0 = (v(outp) + v(outn)) / 2
wrdata cmrrdc_op.dat vod0 voc0
dc vcmi {{ (vcm_in - dv) | fmt }} {{ (vcm_in + dv) | fmt }} {{ dv | fmt }}
let vod = v(outp) - v(outn)
wrdata cmrrdc_cm.dat vod
echo {{ end_marker }}
quit
.endc
.end
