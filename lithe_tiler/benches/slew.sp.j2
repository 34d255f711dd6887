{#- Slew rate and settling of the FDA: a large differential step in closed loop.
    The inputs are driven by ideal VCVS with feedback factor 1 around the input common
    mode vcm_in, as the loop-gain bench drives them: vid = v(inp) - v(inn) = v(step) - vod,
    so the differential output vod = v(outp) - v(outn) follows the step source. CL per
    output side to vss. The step source rests at -step/2 (op), rises to +step/2 at t_rise
    (edge time t_edge), holds for t_hold, falls back to -step/2 and holds again: both edges
    of vod in one transient, each from a settled start.
    Beside the transient, the operating point (before the step) gives what the second
    method (amp-style I/C) needs: the channel current of each leaf of the input pairs
    (the devices gated by inp or inn), of each output load (the MOS from vdd to outp /
    outn), and the capacitance of each Cc plate (from the point's CAP corner).
    Writes:
      slew_op.dat   : one row: vod (V), output CM (V), current drawn from vdd (A)
      slew_i.dat    : one row: |ids| (A) of each leaf in `leaves` order
      slew_c.dat    : one row: capacitance (F) of each plate in `caps` order
      slew_tran.dat : time (s) | vod, output CM, v(step) (V)
    Context: netlist, cell, ports, conn, models, seed, vdd, temp, ibias, vocm, vcm_in,
    cl (F), step (V, differential, the full swing of vod), t_rise, t_edge, t_hold (s),
    t_max (s, largest time step), leaves [ngspice paths of ids], caps [ngspice paths of
    the capacitance of each Cc plate's C element]. -#}
{%- import "_fda.j2" as f -%}
* lithe-tiler bench slew: {{ cell }} ({{ section }} {{ res_section }} {{ cap_section }}, {{ vdd | fmt }} V, {{ temp | fmt }} C)
.include {{ netlist }}
{{ f.libs(models) }}
{{ f.supplies(vdd, ibias, vocm) }}
Vcmi cmi vss DC {{ vcm_in | fmt }}
Vstep step vss PWL(0 {{ (-step / 2) | fmt }} {{ t_rise | fmt }} {{ (-step / 2) | fmt }} {{ (t_rise + t_edge) | fmt }} {{ (step / 2) | fmt }} {{ (t_rise + t_edge + t_hold) | fmt }} {{ (step / 2) | fmt }} {{ (t_rise + 2 * t_edge + t_hold) | fmt }} {{ (-step / 2) | fmt }})
* feedback factor 1: vid = v(step) - vod
Eod od vss outp outn 1
Einp inp cmi step od 0.5
Einn inn cmi step od -0.5
CLp outp vss {{ cl | fmt }}
CLn outn vss {{ cl | fmt }}
{{ f.dut(cell, ports, conn) }}
{{ f.options("") }}
.control{{ f.mc(seed) }}
set wr_singlescale
option temp={{ temp | fmt }}
save outp outn step vvdd#branch
op
let i_vdd = -i(vvdd)
let vod0 = v(outp) - v(outn)
let vcm0 = (v(outp) + v(outn)) / 2
echo $&vod0 $&vcm0 $&i_vdd > slew_op.dat
{%- for p in leaves %}
let i{{ loop.index0 }} = abs({{ p }})
{%- endfor %}
{%- for p in caps %}
let c{{ loop.index0 }} = {{ p }}
{%- endfor %}
echo{% for p in leaves %} $&i{{ loop.index0 }}{% endfor %} > slew_i.dat
echo{% for p in caps %} $&c{{ loop.index0 }}{% endfor %} > slew_c.dat
tran {{ (t_max / 4) | fmt }} {{ (t_rise + 2 * t_edge + 2 * t_hold) | fmt }} 0 {{ t_max | fmt }}
let vod = v(outp) - v(outn)
let vcm = (v(outp) + v(outn)) / 2
wrdata slew_tran.dat vod vcm v(step)
echo {{ end_marker }}
quit
.endc
.end
