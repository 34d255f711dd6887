{#- Input-referred differential noise of the FDA by .noise, 5 pF per side.
    The amplifier runs open loop with a DC servo, as the L/C loop break
    (benches/loop_lc.sp.j2): the feedback (factor 1, ideal VCVS around the input common
    mode vcm_in) takes the outputs through an inductor L to fp/fn, so at DC the loop is
    closed (operating point, offset nulled) and at every frequency of the sweep L is open
    and a capacitor C ties fp/fn to the input source: vid = v(inp) - v(inn) = -v(acd).
    The CMFB senses the outputs itself (the CM loop stays closed). The ideal sources, L
    and C are noiseless. .noise refers the noise at v(outp, outn) to the source vin:
    inoise = onoise / |vod / vin| (V/rtHz).
    Writes:
      noise_op.dat : one row: v(outp) v(outn) (V), current drawn from vdd (A)
      noise.dat    : freq | inoise onoise (V/rtHz)
    Context: netlist, cell, ports, conn, models, seed, vdd, temp, ibias, vocm, vcm_in,
    nodeset [(node, V)] (.nodeset lines: the
    closed-loop operating point, benches/fda_nodes.sp.j2), cl (F), l_break (H), c_break (F), fstart, fstop (Hz), ppd. -#}
{%- import "_fda.j2" as f -%}
* lithe-tiler bench noise: {{ cell }} ({{ section }} {{ res_section }} {{ cap_section }}, {{ vdd | fmt }} V, {{ temp | fmt }} C)
.include {{ netlist }}
{{ f.libs(models) }}
{{ f.supplies(vdd, ibias, vocm) }}
Vcmi cmi vss DC {{ vcm_in | fmt }}
Einp inp cmi fp fn -0.5
Einn inn cmi fp fn 0.5
Lbp outp fp {{ l_break | fmt }}
Lbn outn fn {{ l_break | fmt }}
Cbp fp acp {{ c_break | fmt }}
Cbn fn acn {{ c_break | fmt }}
Vin acd vss DC 0 AC 1
Eacp acp vss acd vss 0.5
Eacn acn vss acd vss -0.5
CLp outp vss {{ cl | fmt }}
CLn outn vss {{ cl | fmt }}
{{ f.dut(cell, ports, conn) }}
{%- for n, v in nodeset %}
.nodeset v({{ n }})={{ v | fmt }}
{%- endfor %}
{{ f.options("") }}
.control{{ f.mc(seed) }}
set wr_singlescale
option temp={{ temp | fmt }}
op
let i_vdd = -i(vvdd)
echo $&v(outp) $&v(outn) $&i_vdd > noise_op.dat
noise v(outp,outn) vin dec {{ ppd }} {{ fstart | fmt }} {{ fstop | fmt }}
setplot noise1
wrdata noise.dat inoise_spectrum onoise_spectrum
echo {{ end_marker }}
quit
.endc
.end
