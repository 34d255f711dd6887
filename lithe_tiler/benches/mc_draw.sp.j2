{#- What one Monte Carlo draw does to single leaves: the drain current of each leaf of a
    cell, per sample. With the model lines of a variation (`models`, gm.model_lines /
    Kit.model_block), `setseed s` then `mc_source` draws sample s (none: the deck's own
    models, no draw). The cell's pins are vdd vss gn gp (every leaf biased alike: NMOS
    gates on gn, PMOS gates on gp); the bench holds vdd at `vdd`, gn at `vgn`, gp at `vgp`
    (V).
    Writes mc_draw.dat : one row per sample: (the op plot's scale, ignored) | smp (the seed,
    0 for none), then the |ids| (A) of each of `leaves` (ngspice paths @n.xdut...[ids]).
    Context: netlist, cell, models, variation, seeds, vdd, vgn, vgp, leaves. -#}
* lithe-tiler bench mc_draw: one draw on single leaves ({{ variation }})
.include {{ netlist }}
{{ models }}
Vvdd vdd 0 DC {{ vdd | fmt }}
Vgn gn 0 DC {{ vgn | fmt }}
Vgp gp 0 DC {{ vgp | fmt }}
Xdut vdd 0 gn gp {{ cell }}
.control
set wr_singlescale
set appendwrite
{%- for p in leaves %}
save {{ p }}
{%- endfor %}
{%- for s in seeds %}
{%- if s is not none %}
setseed {{ s }}
mc_source
{%- endif %}
op
let smp = {{ s if s is not none else 0 }}
{%- for p in leaves %}
let i{{ loop.index0 }} = abs({{ p }})
{%- endfor %}
wrdata mc_draw.dat smp{% for p in leaves %} i{{ loop.index0 }}{% endfor %}
destroy all
{%- endfor %}
echo {{ end_marker }}
quit
.endc
.end
