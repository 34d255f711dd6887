{#- Operating point of a cell netlist (schematic or extracted) with every pin held by a
    voltage source; writes pex_op.dat: one row, the current into the cell at each pin (A,
    in pin order). Used to show an extracted netlist runs where the schematic runs and
    draws the same DC currents.
    Context: netlist, cell, pins, volts {pin: V}, lib, section, temp (C), end_marker. -#}
* lithe-tiler: operating point of {{ cell }} with held pins ({{ section }})
.include {{ netlist }}
.lib {{ lib }} {{ section }}
{%- for p in pins %}
Vpin_{{ p }} {{ p }} 0 DC {{ volts[p] }}
{%- endfor %}
Xdut {{ pins | join(" ") }} {{ cell }}
.control
set wr_singlescale
option temp={{ temp }}
op
{%- for p in pins %}
let i_{{ p }} = -i(vpin_{{ p }})
{%- endfor %}
wrdata pex_op.dat {% for p in pins %}i_{{ p }} {% endfor %}
echo {{ end_marker }}
quit
.endc
.end
