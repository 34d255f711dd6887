{#- Both loops of the FDA broken by a large L and C at the outputs, where the loop-gain
    bench's probes break them: the second method of the Monte Carlo's loop figures.
    The cell is the probe view (amp.split_sense): output devices and Cc on outp/outn (the
    amplifier side, loaded with CL per side), the CMFB sense gates on outp_s/outn_s. On
    the far side each output's node bp/bn takes the sense pin and the feedback (factor 1
    through ideal VCVS around vcm_in, as the loop-gain bench); it reaches its output
    through an inductor L (at DC a short: both loops closed, they set the operating point)
    and, through a capacitor C, an AC source. At every frequency of the AC runs L is open,
    so the differential and the CM loop are both open at the same points as with the
    probes -- with a drawn (mismatched) sample the two loops couple, and this is the break
    the probe's figures describe (the L/C breaks of the nominal second methods keep the
    other loop closed).
    Two AC runs: differential drive (+1/2, -1/2) and CM drive (+1/2, +1/2):
      T_dm = -(v(outp) - v(outn)) / (v(bp) - v(bn)),
      T_cm = -(v(outp) + v(outn)) / (v(bp) + v(bn)).
    Writes mclc_ac.dat : freq | t_dm t_cm (complex: re im each).
    Context: netlist, cell, ports, conn, models, seed, section, res_section, cap_section,
    vdd, temp, ibias, vocm, vcm_in, cl (F), l_break (H), c_break (F), fstart, fstop (Hz),
    ppd. -#}
{%- import "_fda.j2" as f -%}
* lithe-tiler bench mc_lc: {{ cell }} ({{ section }} {{ res_section }} {{ cap_section }}, {{ vdd | fmt }} V, {{ temp | fmt }} C)
.include {{ netlist }}
{{ f.libs(models) }}
{{ f.supplies(vdd, ibias, vocm) }}
Vcmi cmi vss DC {{ vcm_in | fmt }}
* feedback factor 1 from the far side
Einp inp cmi bp bn -0.5
Einn inn cmi bp bn 0.5
Lbp outp bp {{ l_break | fmt }}
Lbn outn bn {{ l_break | fmt }}
Cbp bp acp {{ c_break | fmt }}
Cbn bn acn {{ c_break | fmt }}
Vacp acp vss DC 0 AC 0
Vacn acn vss DC 0 AC 0
CLp outp vss {{ cl | fmt }}
CLn outn vss {{ cl | fmt }}
{{ f.dut(cell, ports, conn) }}
{{ f.options("") }}
.control{{ f.mc(seed) }}
set wr_singlescale
option temp={{ temp | fmt }}
* ---- 1: differential drive
alter vacp acmag=0.5
alter vacn acmag=-0.5
ac dec {{ ppd }} {{ fstart | fmt }} {{ fstop | fmt }}
let t_dm = -(v(outp) - v(outn)) / (v(bp) - v(bn))
* ---- 2: CM drive
alter vacn acmag=0.5
ac dec {{ ppd }} {{ fstart | fmt }} {{ fstop | fmt }}
let t_cm = -(v(outp) + v(outn)) / (v(bp) + v(bn))
let t_dm = ac1.t_dm
wrdata mclc_ac.dat t_dm t_cm
echo {{ end_marker }}
quit
.endc
.end
