{#- DC gain of the FDA by a second method: the open-loop DC transfer, CM loop closed.
    1. The loop closed (feedback factor 1 through ideal VCVS, as the loop-gain bench):
       op; the input offset vid0 = v(inp) - v(inn) is where the open loop balances.
    2. The differential feedback cut (the VCVS gains altered to 0): the inputs are
       vcm_in +- (vid0 + vd)/2 from an ideal source vd; a DC sweep of vd over +-span
       around 0 gives vod = v(outp) - v(outn) against vid. The CM loop (inside the cell)
       stays closed throughout. The gain is the slope of vod over vid at vod = 0.
    Writes ol_op.dat : one row: vid0 (V), v(outp), v(outn) (V) in closed loop;
           ol_dc.dat : vd | vid vod (V), the open-loop sweep.
    Context: netlist, cell, ports, conn, lib, section, res_lib, res_section, cap_lib,
    cap_section, vdd, temp, ibias, vocm, vcm_in, span (V), points. -#}
{%- import "_fda.j2" as f -%}
* lithe-tiler bench dc_gain_ol: {{ cell }} ({{ section }} {{ res_section }} {{ cap_section }}, {{ vdd | fmt }} V, {{ temp | fmt }} C)
.include {{ netlist }}
{{ f.libs(models) }}
{{ f.supplies(vdd, ibias, vocm) }}
Vcmi cmi vss DC {{ vcm_in | fmt }}
* inputs: vcm_in + (vd + v(off))/2 - g (v(outp) - v(outn))/2, g = 1 (closed) or 0 (open)
Vd dif vss DC 0
Voff off vss DC 0
Efbp mp cmi outp outn -0.5
Efbn mn cmi outp outn 0.5
Eip inp mp sum vss 0.5
Ein inn mn sum vss -0.5
Esum sum off dif vss 1
{{ f.dut(cell, ports, conn) }}
{{ f.options("reltol=1e-6 vntol=1e-10 abstol=1e-15") }}
.control{{ f.mc(seed) }}
set wr_singlescale
option temp={{ temp | fmt }}
op
let vid0 = v(inp) - v(inn)
echo $&vid0 $&v(outp) $&v(outn) > ol_op.dat
alter efbp gain=0
alter efbn gain=0
alter voff dc = vid0
dc vd {{ (-span) | fmt }} {{ span | fmt }} {{ (2 * span / (points - 1)) | fmt }}
let vid = v(inp) - v(inn)
let vod = v(outp) - v(outn)
wrdata ol_dc.dat vid vod
echo {{ end_marker }}
quit
.endc
.end
