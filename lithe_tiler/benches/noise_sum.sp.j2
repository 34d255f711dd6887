{#- Second method of the noise row: the input-referred noise of the FDA at one frequency
    summed device by device from the operating point. Same circuit as benches/noise.sp.j2
    (open loop, DC servo by a large L/C, 5 pF per side). One ideal AC current source
    (0 A DC, AC 0) across each device's drain and source (and across each resistor
    segment); the control script turns them on one at a time (alter) and runs one AC
    point each: the transfer from a current injected there to v(outp) - v(outn). The
    caller multiplies |transfer|^2 by the device's noise current PSD (each MOS leaf's
    white sid plus flicker sfl / f^efo from its model, each resistor segment's 4kT/r_ac),
    sums, takes the root and divides by |vod / vid| from the first AC run.
    Writes:
      nsum_op.dat   : one row: v(outp) v(outn) (V)
      nsum_mos.dat  : one row per MOS leaf in `mos` order: sid (A^2/Hz), sfl (A^2/Hz at
                      1 Hz), efo (flicker exponent), ids (A)
      nsum_res.dat  : one row per resistor segment in `res` order: r_ac (Ohm)
      nsum_gain.dat : freq | vod/vid (complex: re im)
      nsum_z.dat    : one row per injection in `inj` order: freq | vod/i (complex, Ohm)
    Context: netlist, cell, ports, conn, models, seed, vdd, temp, ibias, vocm, vcm_in,
    nodeset [(node, V)] (.nodeset lines: the
    closed-loop operating point, benches/fda_nodes.sp.j2), cl (F), l_break (H), c_break (F), freq (Hz), inj [(a, b)] (bench nodes), mos [(op
    instance path, model path)], res [op instance path]. -#}
{%- import "_fda.j2" as f -%}
* lithe-tiler bench noise_sum: {{ cell }} ({{ section }} {{ res_section }} {{ cap_section }}, {{ vdd | fmt }} V, {{ temp | fmt }} C)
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
* injections: one per device's drain-source pair, off until the control script turns it on
{%- for a, b in inj %}
Iinj{{ loop.index0 }} {{ a }} {{ b }} DC 0 AC 0
{%- endfor %}
{%- for n, v in nodeset %}
.nodeset v({{ n }})={{ v | fmt }}
{%- endfor %}
{{ f.options("") }}
.control{{ f.mc(seed) }}
set wr_singlescale
set appendwrite
option temp={{ temp | fmt }}
op
echo $&v(outp) $&v(outn) > nsum_op.dat
{%- for p, m in mos %}
let q_sid = @{{ p }}[sid]
let q_sfl = @{{ p }}[sfl]
let q_ef = @{{ m }}[efo]
let q_ids = @{{ p }}[ids]
echo $&q_sid $&q_sfl $&q_ef $&q_ids >> nsum_mos.dat
{%- endfor %}
{%- for p in res %}
let q_r = @{{ p }}[r_ac]
echo $&q_r >> nsum_res.dat
{%- endfor %}
ac lin 1 {{ freq | fmt }} {{ freq | fmt }}
let a = (v(outp) - v(outn)) / (v(inp) - v(inn))
wrdata nsum_gain.dat a
destroy all
alter vin acmag=0
{%- for a, b in inj %}
alter iinj{{ loop.index0 }} acmag=1
ac lin 1 {{ freq | fmt }} {{ freq | fmt }}
let z = v(outp) - v(outn)
wrdata nsum_z.dat z
destroy all
alter iinj{{ loop.index0 }} acmag=0
{%- endfor %}
echo {{ end_marker }}
quit
.endc
.end
