{#- Second method of the PSRR rows: the DC step. The circuit of benches/psrr.sp.j2
    (closed loop, feedback factor 1, references on the bench ground 0), one mismatch
    sample drawn by _fda.j2's mc(seed) (the same seed gives the same sample as the psrr
    bench's loop: the callers compare the output offset first). The supply is stepped by
    +-dv around its value in two DC sweeps (vdd, then vss); the slope of vod over the
    step is 1 / PSRR of that rail (signed), the AC figure's DC counterpart.
    Tight tolerances: vod moves by a few uV.
    Writes ((scale): the operating point's first vector, which wrdata writes first):
      psrrdc_op.dat  : one row: (scale) vod voc (V: output offset and output CM)
      psrrdc_vdd.dat : vdd | vod (V), three points
      psrrdc_vss.dat : vss | vod (V), three points
    Context: netlist, cell, ports, conn, models, seed, nodeset [(node, V)], vdd, temp,
    ibias, vocm, vcm_in, cl (F), dv (V). -#}
{%- import "_fda.j2" as f -%}
* lithe-tiler bench psrr_dc: {{ cell }} ({{ section }} {{ res_section }} {{ cap_section }}, {{ vdd | fmt }} V, {{ temp | fmt }} C)
.include {{ netlist }}
{{ f.libs(models) }}
Vvdd vdd 0 DC {{ vdd | fmt }}
Vvss vss 0 DC 0
Iibias ibias vss DC {{ ibias | fmt }}
Vvocm vocm 0 DC {{ vocm | fmt }}
Vcmi cmi 0 DC {{ vcm_in | fmt }}
Einp inp cmi outp outn -0.5
Einn inn cmi outp outn 0.5
CLp outp 0 {{ cl | fmt }}
CLn outn 0 {{ cl | fmt }}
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
wrdata psrrdc_op.dat vod0 voc0
dc vvdd {{ (vdd - dv) | fmt }} {{ (vdd + dv) | fmt }} {{ dv | fmt }}
let vod = v(outp) - v(outn)
wrdata psrrdc_vdd.dat vod
dc vvss {{ (-dv) | fmt }} {{ dv | fmt }} {{ dv | fmt }}
let vod = v(outp) - v(outn)
wrdata psrrdc_vss.dat vod
echo {{ end_marker }}
quit
.endc
.end
