{#- The loop gains of the FDA where it is used: the balanced-amplifier paper's unit (sec. 2,
    Fig. 2; the network of balanced.sp.j2: sources at vin_p and vin_n, r_in from each to the
    FDA input of its side, r_f from each output back to the opposite input, CL per output)
    with Tian's probe at both outputs ("Striving for small-signal stability", 2001), as the
    loop_gain bench places it: four AC runs, a voltage and a current injection for each of
    the differential and the CM drive.
    The cell is the probe view (amp.split_sense): its output devices and Cc on pins
    outp/outn (amplifier side ap/an), the CMFB sense gates on outp_s/outn_s (far side
    bp/bn). On the far side hang CL and the feedback resistors, so that every path from an
    output back into the FDA (the CMFB sense and the resistors into its inputs) is broken
    at the probe: T_cm is the CM return ratio of the unit, T_dm its differential one.
    Probes: Vpr* (0 V DC) from a to b, Ipr* (0 A DC) into a; drive, sign and columns as in
    loop_gain.sp.j2 (T > 0 at DC: negative feedback).
    Writes:
      bal_lg_op.dat : one row: v(ap) v(an) v(inp) v(inn) (V), current drawn from vdd (A)
      bal_lg_ac.dat : freq | va_dm vb_dm il_dm va_cm vb_cm il_cm (complex: re im each)
    Context: netlist, cell, ports, conn, models, seed, vdd, temp, ibias, vocm, cl (F),
    vin_p, vin_n (V), r_in, r_f (Ohm), fstart, fstop (Hz), ppd.
    Optional: nodeset [(node, V)], a start for the operating points (the unit's own, which
    every AC run here solves again: from it Newton converges at once, from zero each takes
    gmin stepping). -#}
{%- import "_fda.j2" as f -%}
* lithe-tiler bench balanced_lg: {{ cell }} ({{ section }} {{ res_section }} {{ cap_section }}, {{ vdd | fmt }} V, {{ temp | fmt }} C)
.include {{ netlist }}
{{ f.libs(models) }}
{{ f.supplies(vdd, ibias, vocm) }}
Vsp sp vss DC {{ vin_p | fmt }}
Vsn sn vss DC {{ vin_n | fmt }}
Rinp sp inp {{ r_in | fmt }}
Rinn sn inn {{ r_in | fmt }}
* the unit's feedback and load, on the far side of the probes
Rfp bn inp {{ r_f | fmt }}
Rfn bp inn {{ r_f | fmt }}
CLp bp vss {{ cl | fmt }}
CLn bn vss {{ cl | fmt }}
* Tian probes: amplifier side ap/an, far side bp/bn
Vprp bp ap DC 0 AC 0
Vprn bn an DC 0 AC 0
Iprp vss ap DC 0 AC 0
Iprn vss an DC 0 AC 0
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
echo $&v(ap) $&v(an) $&v(inp) $&v(inn) $&i_vdd > bal_lg_op.dat
* ---- 1: differential voltage drive
alter vprp acmag=0.5
alter vprn acmag=-0.5
ac dec {{ ppd }} {{ fstart | fmt }} {{ fstop | fmt }}
let va = v(ap) - v(an)
let vb = v(bp) - v(bn)
alter vprp acmag=0
alter vprn acmag=0
* ---- 2: differential current drive
alter iprp acmag=0.5
alter iprn acmag=-0.5
ac dec {{ ppd }} {{ fstart | fmt }} {{ fstop | fmt }}
let il = -(i(vprp) - i(vprn))
alter iprp acmag=0
alter iprn acmag=0
* ---- 3: CM voltage drive
alter vprp acmag=0.5
alter vprn acmag=0.5
ac dec {{ ppd }} {{ fstart | fmt }} {{ fstop | fmt }}
let va = v(ap) + v(an)
let vb = v(bp) + v(bn)
alter vprp acmag=0
alter vprn acmag=0
* ---- 4: CM current drive
alter iprp acmag=0.5
alter iprn acmag=0.5
ac dec {{ ppd }} {{ fstart | fmt }} {{ fstop | fmt }}
let il = -(i(vprp) + i(vprn))
let va_dm = ac1.va
let vb_dm = ac1.vb
let il_dm = ac2.il
let va_cm = ac3.va
let vb_cm = ac3.vb
let il_cm = il
wrdata bal_lg_ac.dat va_dm vb_dm il_dm va_cm vb_cm il_cm
echo {{ end_marker }}
quit
.endc
.end
