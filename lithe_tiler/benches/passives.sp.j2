{#- Values of the kit's passive devices that the FDA's hand analysis uses: the resistance of
    rppd segments and the capacitance of cap_cmim plates, at one RES and one CAP corner, at
    each temperature. Two sizes of each, so that the analysis can split a length term from
    the end (head/contact) term and an area term from the fringe term.
    R = 0.1 V / the current drawn (op); C = Im(Y) / (2 pi f) at f = 1 MHz (AC 1 V).
    Per temperature k it writes passives_r<k>.dat, one row r_0 .. r_<nr-1> (Ohm), and
    passives_c<k>.dat, one row c_0 .. c_<nc-1> (F).
    Context: res_lib, res_section, cap_lib, cap_section, resistors [{w, l} um],
    caps [{w, l} um], temps [C], end_marker. -#}
* lithe-tiler bench passives: rppd and cap_cmim ({{ res_section }}, {{ cap_section }})
.lib {{ res_lib }} {{ res_section }}
.lib {{ cap_lib }} {{ cap_section }}
{%- for r in resistors %}
Vr{{ loop.index0 }} ra{{ loop.index0 }} 0 DC 0.1
XR{{ loop.index0 }} ra{{ loop.index0 }} 0 0 rppd w={{ r.w | fmt }}u l={{ r.l | fmt }}u b=0 m=1
{%- endfor %}
{%- for c in caps %}
Vc{{ loop.index0 }} ca{{ loop.index0 }} 0 DC 0 AC 1
XC{{ loop.index0 }} ca{{ loop.index0 }} 0 cap_cmim w={{ c.w | fmt }}u l={{ c.l | fmt }}u m=1
{%- endfor %}
.control
set wr_singlescale
{%- for t in temps %}
{%- set k = loop.index0 %}
* ---- temperature {{ t }} C
option temp={{ t | fmt }}
op
{%- for r in resistors %}
let r_{{ loop.index0 }} = 0.1 / (-i(vr{{ loop.index0 }}))
{%- endfor %}
echo {% for r in resistors %}$&r_{{ loop.index0 }} {% endfor %}> passives_r{{ k }}.dat
ac lin 1 1e6 1e6
{%- for c in caps %}
let c_{{ loop.index0 }} = imag(-i(vc{{ loop.index0 }})) / (2 * pi * 1e6)
{%- endfor %}
echo {% for c in caps %}$&c_{{ loop.index0 }} {% endfor %}> passives_c{{ k }}.dat
destroy all
{%- endfor %}
echo {{ end_marker }}
quit
.endc
.end
