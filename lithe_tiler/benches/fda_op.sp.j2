{#- Operating point of the whole FDA: ideal supplies, the reference current sunk from pin
    ibias, vocm from a source, both inputs at VDD/2, each output loaded with CL.
    The hand analysis's node voltages are given as .nodeset (a starting point only).
    Writes:
      fda_op.dat     : one row: i_vdd (A, drawn from vdd), then v(node) for each name in
                       `nodes` (V), in that order (a pin by its own name, an inner node
                       through the instance, xdut.<node>)
      fda_op_dev.dat : one row per MOS device (its leaf 0): name ids vds vgs vdss vth gm gds
                       (A, V, V, V, V, S, S; magnitudes as the model reports them)
    Context: netlist, cell, ports, lib, section, res_lib, res_section, cap_lib, cap_section,
    vdd, temp, ibias, vocm, vin, cl, nodeset {node: V}, nodes [names], where {node: instance path
    above it, 'xin.' or ''}, devices [{name,
    path (instances above it, 'xin.'), inner}], end_marker. -#}
* lithe-tiler bench fda_op: operating point of {{ cell }} ({{ section }}, {{ vdd | fmt }} V, {{ temp | fmt }} C)
.include {{ netlist }}
.lib {{ lib }} {{ section }}
.lib {{ res_lib }} {{ res_section }}
.lib {{ cap_lib }} {{ cap_section }}
Vvdd vdd 0 DC {{ vdd | fmt }}
Vvss vss 0 DC 0
Iibias ibias vss DC {{ ibias | fmt }}
Vvocm vocm vss DC {{ vocm | fmt }}
Vinp inp vss DC {{ vin | fmt }}
Vinn inn vss DC {{ vin | fmt }}
CLp outp vss {{ cl | fmt }}
CLn outn vss {{ cl | fmt }}
Xdut {{ ports | join(" ") }} {{ cell }}
.nodeset{% for n, v in nodeset.items() %} v({{ n if n in ports else "xdut." ~ where[n] ~ n }})={{ v | fmt }}{% endfor %}
.control
option temp={{ temp | fmt }}
op
let i_vdd = -i(vvdd)
{%- for n in nodes %}
let v_{{ n }} = v({{ n if n in ports else "xdut." ~ where[n] ~ n }})
{%- endfor %}
echo $&i_vdd{% for n in nodes %} $&v_{{ n }}{% endfor %} > fda_op.dat
{%- for d in devices %}
{%- set p = "@n.xdut." ~ d.path ~ "x" ~ d.name | lower ~ "_0." ~ d.inner %}
echo {{ d.name }} $&{{ p }}[ids] $&{{ p }}[vds] $&{{ p }}[vgs] $&{{ p }}[vdss] $&{{ p }}[vth] $&{{ p }}[gm] $&{{ p }}[gds] >{% if not loop.first %}>{% endif %} fda_op_dev.dat
{%- endfor %}
echo {{ end_marker }}
quit
.endc
.end
