{#- The unit of "The design of balanced amplifier based on common-mode feedback" (sec. 2,
    Fig. 2; its simulated common mode in Table 1, its measured 50 uV in Table 3) around the
    FDA: an inverting resistive stage, r_in from each input source to the FDA input of its
    side and r_f from each output back to the opposite input (outn -> inp, outp -> inn:
    negative feedback), sources at vin_p and vin_n. With a high loop gain
    vod = v(outp) - v(outn) = (r_f / r_in) (vin_p - vin_n), the FDA's input CM sits at
    (r_f vin_cm + r_in vout_cm) / (r_in + r_f), and the output CM should equal vocm: its
    error against vocm is the figure. CL per output side. One operating point.
    Writes bal_op.dat : one row: v(outp) v(outn) v(inp) v(inn) (V), current drawn from
    vdd (A); bal_nodes.dat : the operating point, a header line of vector names, then one
    row of values (V, and A for branch currents), the start of the balanced_lg bench.
    Context: netlist, cell, ports, conn, models, seed, vdd, temp, ibias, vocm, cl (F),
    vin_p, vin_n (V), r_in, r_f (Ohm).
    Optional: nodeset [(node, V)], a start for the operating point (a Monte Carlo sample's
    own closed-loop operating point at Vd = 0: Newton converges from it, not from zero). -#}
{%- import "_fda.j2" as f -%}
* lithe-tiler bench balanced: {{ cell }} ({{ section }} {{ res_section }} {{ cap_section }}, {{ vdd | fmt }} V, {{ temp | fmt }} C)
.include {{ netlist }}
{{ f.libs(models) }}
{{ f.supplies(vdd, ibias, vocm) }}
Vsp sp vss DC {{ vin_p | fmt }}
Vsn sn vss DC {{ vin_n | fmt }}
Rinp sp inp {{ r_in | fmt }}
Rinn sn inn {{ r_in | fmt }}
Rfp outn inp {{ r_f | fmt }}
Rfn outp inn {{ r_f | fmt }}
CLp outp vss {{ cl | fmt }}
CLn outn vss {{ cl | fmt }}
{{ f.dut(cell, ports, conn) }}
{{ f.options("reltol=1e-6 vntol=1e-10 abstol=1e-15") }}
{%- for n, v in nodeset | default([]) %}
.nodeset v({{ n }})={{ v | fmt }}
{%- endfor %}
.control{{ f.mc(seed) }}
set wr_singlescale
option temp={{ temp | fmt }}
op
let i_vdd = -i(vvdd)
echo $&v(outp) $&v(outn) $&v(inp) $&v(inn) $&i_vdd > bal_op.dat
set wr_vecnames
wrdata bal_nodes.dat all
echo {{ end_marker }}
quit
.endc
.end
