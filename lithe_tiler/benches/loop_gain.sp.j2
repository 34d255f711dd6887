{#- Loop gain of the FDA by Tian's probe at both outputs (Tian et al., "Striving for
    small-signal stability", 2001): the differential loop and the CM loop, each by a
    voltage and a current injection (four AC runs).
    The cell is the probe view (netlist.split_sense): its output devices and Cc on pins
    outp/outn (amplifier side ap/an), the CMFB sense gates on outp_s/outn_s (far side
    bp/bn). On the far side hang the load CL per side and the feedback: ideal VCVS drive
    the inputs with factor 1 around the input common mode vcm_in,
    vid = v(inp) - v(inn) = -(v(bp) - v(bn)). The differential loop is then the open-loop
    differential gain with the CM loop closed; the CM loop is the CMFB loop.
    Probes: Vpr* (0 V DC) from a to b, Ipr* (0 A DC) into a. Differential drive: +-1/2 on
    the p and n probes; CM drive: +1/2 on both; x_dm = x_p - x_n, x_cm = x_p + x_n.
    Writes:
      lg_op.dat : one row: v(ap) v(an) (V), current drawn from vdd (A)
      lg_ac.dat : freq | va_dm vb_dm il_dm va_cm vb_cm il_cm (complex: re im each)
                  va, vb: amplifier- and far-side voltages (voltage drive);
                  il: current from a to b through the probe (current drive, 1 A injected)
    The caller forms Tv = -va/vb, Ti = (1 - il)/il, T = (Tv Ti - 1)/(Tv + Ti + 2).
    Context: netlist, cell, ports, conn, lib, section, res_lib, res_section, cap_lib,
    cap_section, vdd, temp, ibias, vocm, vcm_in, cl, fstart, fstop, ppd.
    Optional: nodeset [(node, V)], a start for the operating points (the closed loop's own
    operating point, which every AC run here solves again: from it Newton converges at once,
    from zero each takes gmin stepping). -#}
{%- import "_fda.j2" as f -%}
* lithe-tiler bench loop_gain: {{ cell }} ({{ section }} {{ res_section }} {{ cap_section }}, {{ vdd | fmt }} V, {{ temp | fmt }} C)
.include {{ netlist }}
{{ f.libs(models) }}
{{ f.supplies(vdd, ibias, vocm) }}
Vcmi cmi vss DC {{ vcm_in | fmt }}
* feedback factor 1 from the far side of the probes
Einp inp cmi bp bn -0.5
Einn inn cmi bp bn 0.5
* Tian probes: amplifier side ap/an, far side bp/bn
Vprp bp ap DC 0 AC 0
Vprn bn an DC 0 AC 0
Iprp vss ap DC 0 AC 0
Iprn vss an DC 0 AC 0
CLp bp vss {{ cl | fmt }}
CLn bn vss {{ cl | fmt }}
{{ f.dut(cell, ports, conn) }}
{{ f.options("") }}
{%- for n, v in nodeset | default([]) %}
.nodeset v({{ n }})={{ v | fmt }}
{%- endfor %}
.control{{ f.mc(seed) }}
set wr_singlescale
option temp={{ temp | fmt }}
op
let i_vdd = -i(vvdd)
echo $&v(ap) $&v(an) $&i_vdd > lg_op.dat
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
wrdata lg_ac.dat va_dm vb_dm il_dm va_cm vb_cm il_cm
echo {{ end_marker }}
quit
.endc
.end
