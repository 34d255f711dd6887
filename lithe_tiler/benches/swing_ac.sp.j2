{#- Second method of the output swing: the open-loop differential gain at given held
    output levels by a small-signal AC injection (the swing bench uses two DC twins).
    The inputs are driven by ideal VCVS with feedback factor 1 around the input common
    mode vcm_in and a reference in the feedback: v(fp) - v(fn) = v(ref) - vod, so the
    closed loop holds vod = v(outp) - v(outn) at v(ref). A differential AC voltage (+-1/2)
    in series between each VCVS output and its FDA input (Vinjp fp->inp, Vinjn fn->inn)
    measures the loop gain by Middlebrook's voltage injection,
    T = -(v(fp) - v(fn)) / (v(inp) - v(inn)): the source side is an ideal VCVS (zero
    impedance) and the load side the input gates, so the voltage ratio alone is exact.
    With feedback factor 1, T(f0) is the open-loop differential gain with the CM loop
    (inside the cell) closed. CL per side to vss. For each level in `levels` (V of vod):
    op, then one AC point at f0.
    Writes (one row per level, in order):
      swac_op.dat : vref (V), v(outp), v(outn) (V)
      swac_ac.dat : Re T, Im T at f0
    Context: netlist, cell, ports, conn, models, seed, vdd, temp, ibias, vocm, vcm_in,
    cl (F), f0 (Hz), levels [V]. -#}
{%- import "_fda.j2" as f -%}
* lithe-tiler bench swing_ac: {{ cell }} ({{ section }} {{ res_section }} {{ cap_section }}, {{ vdd | fmt }} V, {{ temp | fmt }} C)
.include {{ netlist }}
{{ f.libs(models) }}
{{ f.supplies(vdd, ibias, vocm) }}
Vcmi cmi vss DC {{ vcm_in | fmt }}
Vref ref vss DC 0
Eod od vss outp outn 1
* feedback factor 1 with the reference: v(fp) - v(fn) = v(ref) - vod
Efp fp cmi ref od 0.5
Efn fn cmi ref od -0.5
* Middlebrook voltage injection, differential
Vinjp inp fp DC 0 AC 0.5
Vinjn inn fn DC 0 AC -0.5
CLp outp vss {{ cl | fmt }}
CLn outn vss {{ cl | fmt }}
{{ f.dut(cell, ports, conn) }}
{{ f.options("") }}
.control{{ f.mc(seed) }}
set wr_singlescale
option temp={{ temp | fmt }}
{%- for v in levels %}
alter vref dc={{ v | fmt }}
op
echo {{ v | fmt }} $&v(outp) $&v(outn) >> swac_op.dat
ac lin 1 {{ f0 | fmt }} {{ f0 | fmt }}
let t = -(v(fp) - v(fn)) / (v(inp) - v(inn))
let tr = real(t)
let ti = imag(t)
echo $&tr $&ti >> swac_ac.dat
destroy all
{%- endfor %}
echo {{ end_marker }}
quit
.endc
.end
