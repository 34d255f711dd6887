{#- Pieces every whole-FDA bench shares (imported, not a bench of its own): the model
    libraries of the point's MOS, RES and CAP corners, the supplies and the reference
    current, the output common-mode reference, and the instance of the cell by its pin
    names. Context a bench passes: lib, section, res_lib, res_section, cap_lib,
    cap_section, vdd (V), ibias (A, sunk from pin ibias), vocm (V), cell, ports (the
    cell's pins in order), conn {pin: bench net}. -#}
{%- macro libs(lib, section, res_lib, res_section, cap_lib, cap_section) -%}
.lib {{ lib }} {{ section }}
.lib {{ res_lib }} {{ res_section }}
.lib {{ cap_lib }} {{ cap_section }}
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
