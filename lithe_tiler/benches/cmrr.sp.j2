{#- CMRR of the FDA at DC, per mismatch sample. A symmetric netlist converts no input
    common mode into vod; the models' local variation (the `_mismatch` sections,
    `models`) makes each sample's rejection finite.
    Closed loop with feedback factor 1 (ideal VCVS from the outputs to the inputs around
    the input common mode cmi = vcm_in, as the loop-gain bench): at a low frequency the
    transfer from the input common mode to vod is the input-referred rejection,
    vod / v_cm = A_cm-dm / (1 + A_dm) = 1 / CMRR.
    Samples: with `seeds` the control script loops over them, each drawn exactly as
    _fda.j2's mc(seed) draws one (setseed, then mc_source re-parses the deck); without,
    one sample: the deck as parsed (after mc(seed) when the context has a seed).
    Writes (one row per sample, appended; (scale): the operating point's first vector,
    which wrdata writes first there):
      cmrr_op.dat : (scale) smp vod voc (V: output offset, output CM; smp: the seed, 0 without)
      cmrr_cm.dat : freq | smp vod (complex: re im) per volt of input common mode
    Context: netlist, cell, ports, conn, models, seed, seeds, nodeset [(node, V)], vdd,
    temp, ibias, vocm, vcm_in, cl (F), freq (Hz).
    Tolerances as tight as the DC-step second method's, so that one sample has one
    operating point in both (its output offset is how the callers recognise it). -#}
{%- import "_fda.j2" as f -%}
* lithe-tiler bench cmrr: {{ cell }} ({{ section }} {{ res_section }} {{ cap_section }}, {{ vdd | fmt }} V, {{ temp | fmt }} C)
.include {{ netlist }}
{{ f.libs(models) }}
{{ f.supplies(vdd, ibias, vocm) }}
Vcmi cmi vss DC {{ vcm_in | fmt }} AC 0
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
set appendwrite
{%- if seeds %}
foreach s {{ seeds | join(" ") }}{{ f.mc("$s") }}
set smp = $s
{%- else %}
set smp = 0
{%- endif %}
option temp={{ temp | fmt }}
op
let vod0 = v(outp) - v(outn)
let voc0 = (v(outp) + v(outn)) / 2
let smp = $smp
wrdata cmrr_op.dat smp vod0 voc0
destroy all
alter vcmi acmag=1
ac lin 1 {{ freq | fmt }} {{ freq | fmt }}
let smp = $smp
let vod = v(outp) - v(outn)
wrdata cmrr_cm.dat smp vod
destroy all
alter vcmi acmag=0
{%- if seeds %}
end
{%- endif %}
echo {{ end_marker }}
quit
.endc
.end
