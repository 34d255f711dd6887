{#- gm_tot of the whole FDA's input stage over input common mode, one Monte Carlo sample
    per entry of `seeds`: the gm row of the FDA's Monte Carlo.
    The cell is the FDA's gm view (mc.gm_view): the whole FDA, every leaf where it is (so
    one seed draws the same global and local variation as in the loop-gain and supply
    benches), with its input stage's drains, M5 gate and vdd on pins g_dn1 g_dn2 g_dp1
    g_dp2 g_vb5 g_vdd of their own: the drains and M5 gate held as in the gm bench
    (benches/gm.sp.j2): N-pair drains at VDD - fold_n, P-pair drains at fold_p, M5 gate at
    vb5; the stage's vdd fed from vdd through the 0 V source Vstage (net vdd_stage); the
    FDA's output CM reference at vocm. The FDA around the stage keeps its bias and is
    otherwise left alone.
    Models: `models` (gm.model_lines / Kit.model_block for `variation`).
    Per entry s of `seeds` (an ngspice seed: `setseed s` then `mc_source` re-parses the
    deck and draws that sample; none: the deck's own models, no draw, tagged 0):
      mc_gm.dat : vcm | smp itot i_vdd   one nested DC sweep, Vcm 0..VDD in `step` (inner)
                  at vid = -dv then +dv (outer): 2 x (VDD/step + 1) rows per sample;
                  itot = (Id1 - Id2) + (Id4 - Id3) (A) of the stage, i_vdd the current
                  the stage draws from vdd (A, through Vstage); gm_tot = d itot / d vid by the central difference.
    Context: netlist, cell, ports, conn, models, variation, ibias, vb5, fold_n, fold_p, vdd,
    temp, vocm, seeds, step, dv.
    Optional: nodeset [(node, V)], a start for each sweep's first operating point (the gm
    view's own with no draw at Vcm = 0, vid = 0: from it Newton converges at once, from
    zero it takes gmin stepping); write_nodes (true: before any sample, the operating point
    at Vcm = 0, vid = 0 into mc_gm_nodes.dat, a header line of vector names then one row of
    values, V and A; with no seeds, that alone). -#}
* lithe-tiler bench mc_gm: gm_tot of the FDA's input stage ({{ variation }})
.include {{ netlist }}
{{ models }}
* convergence aid: 1 TOhm from every node to ground (1 pA/V, far below every current measured)
.option rshunt=1e12
.temp {{ temp | fmt }}
Vvdd vdd 0 DC {{ vdd | fmt }}
Vstage vdd vdd_stage DC 0
Vvss vss 0 DC 0
Iibias ibias vss DC {{ ibias | fmt }}
Vvocm vocm vss DC {{ vocm | fmt }}
Vvb5 vb5 vss DC {{ vb5 | fmt }}
Vcm cm vss DC 0
Vd dif vss DC 0
Eip inp cm dif vss 0.5
Ein inn cm dif vss -0.5
Vdn1 dn1 vss DC {{ (vdd - fold_n) | fmt }}
Vdn2 dn2 vss DC {{ (vdd - fold_n) | fmt }}
Vdp1 dp1 vss DC {{ fold_p | fmt }}
Vdp2 dp2 vss DC {{ fold_p | fmt }}
Xdut {% for p in ports %}{{ conn.get(p, p) }} {% endfor %}{{ cell }}
{%- for n, v in nodeset | default([]) %}
.nodeset v({{ n }})={{ v | fmt }}
{%- endfor %}
.control
set wr_singlescale
{%- if write_nodes | default(false) %}
op
set wr_vecnames
wrdata mc_gm_nodes.dat all
unset wr_vecnames
destroy all
{%- endif %}
set appendwrite
{%- for s in seeds %}
{%- if s is not none %}
setseed {{ s }}
mc_source
{%- endif %}
dc vcm 0 {{ vdd | fmt }} {{ step | fmt }} vd {{ (-dv) | fmt }} {{ dv | fmt }} {{ (2 * dv) | fmt }}
let smp = 0*v(cm) + {{ s if s is not none else 0 }}
let itot = i(vdn2) - i(vdn1) + i(vdp2) - i(vdp1)
let i_vdd = i(vstage)
wrdata mc_gm.dat smp itot i_vdd
destroy all
{%- endfor %}
echo {{ end_marker }}
quit
.endc
.end
