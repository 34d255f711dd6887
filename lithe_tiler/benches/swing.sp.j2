{#- Output swing of the FDA: the open-loop differential gain at each held output level,
    by two open-loop twins of the cell.
    The main instance is in closed loop: ideal VCVS drive its inputs with feedback factor
    1 around the input common mode vcm_in and a reference in the feedback,
    v(inp) - v(inn) = v(ref) - vod, so vod = v(outp) - v(outn) follows v(ref). Two more
    instances of the cell (twins a and b, each with its own reference current and CL)
    see the main's input voltages with +delta/2 / -delta/2 (a) and -delta/2 / +delta/2 (b)
    added by ideal sources: they are open loop, at the main's operating point but with
    vid = vid_main +- delta. The open-loop differential gain at the held level is then the
    central difference (vod_a - vod_b) / (2 delta), with each twin's CM loop (inside the
    cell) closed. Two DC sweeps of v(ref), from 0 up to +vmax and from 0 down to -vmax,
    each continuing from the balanced start.
    Writes, for the sweep up (_up) and down (_dn):
      swing_<dir>.dat : vref | v(outp) v(outn) vod_a vod_b (V)
    Context: netlist, cell, ports, conn, models, seed, vdd, temp, ibias, vocm, vcm_in,
    cl (F), delta (V), vmax (V), vstep (V). -#}
{%- import "_fda.j2" as f -%}
* lithe-tiler bench swing: {{ cell }} ({{ section }} {{ res_section }} {{ cap_section }}, {{ vdd | fmt }} V, {{ temp | fmt }} C)
.include {{ netlist }}
{{ f.libs(models) }}
{{ f.supplies(vdd, ibias, vocm) }}
Iibias_a ibias_a vss DC {{ ibias | fmt }}
Iibias_b ibias_b vss DC {{ ibias | fmt }}
Vcmi cmi vss DC {{ vcm_in | fmt }}
Vref ref vss DC 0
Eod od vss outp outn 1
* the main instance: feedback factor 1 with the reference
Einp inp cmi ref od 0.5
Einn inn cmi ref od -0.5
CLp outp vss {{ cl | fmt }}
CLn outn vss {{ cl | fmt }}
{{ f.dut(cell, ports, conn) }}
* twin a: vid_main + delta; twin b: vid_main - delta (open loop)
Vdap inp_a inp DC {{ (delta / 2) | fmt }}
Vdan inn_a inn DC {{ (-delta / 2) | fmt }}
Vdbp inp_b inp DC {{ (-delta / 2) | fmt }}
Vdbn inn_b inn DC {{ (delta / 2) | fmt }}
CLpa outp_a vss {{ cl | fmt }}
CLna outn_a vss {{ cl | fmt }}
CLpb outp_b vss {{ cl | fmt }}
CLnb outn_b vss {{ cl | fmt }}
Xtwa {% for p in ports %}{{ {"inp": "inp_a", "inn": "inn_a", "outp": "outp_a", "outn": "outn_a", "ibias": "ibias_a"}.get(p, conn.get(p, p)) }} {% endfor %}{{ cell }}
Xtwb {% for p in ports %}{{ {"inp": "inp_b", "inn": "inn_b", "outp": "outp_b", "outn": "outn_b", "ibias": "ibias_b"}.get(p, conn.get(p, p)) }} {% endfor %}{{ cell }}
{{ f.options("reltol=1e-5 vntol=1e-9 abstol=1e-15") }}
.control{{ f.mc(seed) }}
set wr_singlescale
option temp={{ temp | fmt }}
save outp outn outp_a outn_a outp_b outn_b
{%- for dir, stop, step in (("up", vmax, vstep), ("dn", -vmax, -vstep)) %}
dc vref 0 {{ stop | fmt }} {{ step | fmt }}
let vod_a = v(outp_a) - v(outn_a)
let vod_b = v(outp_b) - v(outn_b)
wrdata swing_{{ dir }}.dat v(outp) v(outn) vod_a vod_b
{%- endfor %}
echo {{ end_marker }}
quit
.endc
.end
