{#- Pieces every whole-FDA bench shares (imported, not a bench of its own): the model
    libraries of the point's MOS, RES and CAP corners, the supplies and the reference
    current, the output common-mode reference, and the instance of the cell by its pin
    names. Context a bench passes: models (the deck lines that load the point's MOS, RES
    and CAP models, amp.point_ctx), seed (None, or the Monte Carlo seed), vdd (V), ibias
    (A, sunk from pin ibias), vocm (V), cell, ports (the cell's pins in order), conn
    {pin: bench net}.
    libs: the model lines. mc: first lines of .control; with a seed, the draw of that
    sample (setseed, then mc_source re-parses the deck: parse-time agauss/gauss draws
    ignore rndseed), nothing without one. -#}
{%- macro libs(models) -%}
{{ models }}
{%- endmacro %}
{%- macro mc(seed) -%}
{%- if seed is not none %}
setseed {{ seed }}
mc_source
{%- endif %}
{%- endmacro %}
{%- macro supplies(vdd, ibias, vocm) -%}
Vvdd vdd 0 DC {{ vdd | fmt }}
Vvss vss 0 DC 0
Iibias ibias vss DC {{ ibias | fmt }}
Vvocm vocm vss DC {{ vocm | fmt }}
{%- endmacro %}
{%- macro options(extra="") -%}
* convergence aid: 1 TOhm from every node to ground (1 pA/V, far below every current and
* conductance the benches measure); the same in every whole-FDA bench
.options rshunt=1e12{{ (" " ~ extra) if extra else "" }}
{%- endmacro %}
{%- macro dut(cell, ports, conn) -%}
Xdut {% for p in ports %}{{ conn.get(p, p) }} {% endfor %}{{ cell }}
{%- endmacro %}
