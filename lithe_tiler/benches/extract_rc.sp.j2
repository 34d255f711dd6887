{#- A drawn cell's passives, measured between their own terminals: each rppd resistor's R
    and each cap_cmim capacitor's C, in a netlist of the cell's passive devices only (the
    schematic's lines, or Magic's extracted rppd / cap_cmim lines with its parasitic R and
    C), every named net held at 0 V by its own source except the one driven. MOS lines are
    left out: the figure is the device and its wiring, nothing in parallel.
    R = 1 V on p / the current into n's source (op).
    C = Im(I into n's source) / (2 pi f), f = 1 MHz, 1 V AC on p; csub the same into the
    substrate node's source (the top plate's parasitic to substrate, reported apart; 0 when
    the netlist has no substrate node).
    rshunt 1e12 Ohm keeps nets joined by capacitors only from floating in DC (R of the
    devices here is below 1 MOhm: 1e-6 of it at most).
    Writes extract_rc.dat: r_0 .. r_<nr-1> (Ohm), c_0 .. (F), csub_0 .. (F), one row.
    Context: title, res_lib, res_section, cap_lib, cap_section, lines [netlist lines],
    nets [held net names, in order], sub (substrate node or ""), rprobes [{p, n}],
    cprobes [{p, n}], end_marker. -#}
* lithe-tiler bench extract_rc: {{ title }}
.lib {{ res_lib }} {{ res_section }}
.lib {{ cap_lib }} {{ cap_section }}
.option rshunt=1e12
{%- for ln in lines %}
{{ ln }}
{%- endfor %}
{%- for n in nets %}
Vh{{ loop.index0 }} {{ n }} 0 DC 0 AC 0
{%- endfor %}
.control
set wr_singlescale
{%- set idx = {} %}
{%- for n in nets %}{% set _ = idx.update({n: loop.index0}) %}{% endfor %}
{%- for r in rprobes %}
alter @vh{{ idx[r.p] }}[dc] = 1
op
let r_{{ loop.index0 }} = 1 / abs(i(vh{{ idx[r.n] }}))
set rv{{ loop.index0 }} = "$&r_{{ loop.index0 }}"
alter @vh{{ idx[r.p] }}[dc] = 0
{%- endfor %}
{%- for c in cprobes %}
alter @vh{{ idx[c.p] }}[acmag] = 1
ac lin 1 1e6 1e6
let c_{{ loop.index0 }} = abs(imag(i(vh{{ idx[c.n] }}))) / (2 * pi * 1e6)
set cv{{ loop.index0 }} = "$&c_{{ loop.index0 }}"
{%- if sub %}
let csub_{{ loop.index0 }} = abs(imag(i(vh{{ idx[sub] }}))) / (2 * pi * 1e6)
{%- else %}
let csub_{{ loop.index0 }} = 0
{%- endif %}
set sv{{ loop.index0 }} = "$&csub_{{ loop.index0 }}"
alter @vh{{ idx[c.p] }}[acmag] = 0
{%- endfor %}
echo {% for r in rprobes %}$rv{{ loop.index0 }} {% endfor %}{% for c in cprobes %}$cv{{ loop.index0 }} {% endfor %}{% for c in cprobes %}$sv{{ loop.index0 }} {% endfor %}> extract_rc.dat
echo {{ end_marker }}
quit
.endc
.end
