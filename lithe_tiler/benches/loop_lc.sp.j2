{#- UGBW and differential phase margin of the FDA by a second method: the loop broken by
    a large L and C. The feedback (factor 1, ideal VCVS, as the loop-gain bench) takes
    the outputs through an inductor L to nodes fp/fn: at DC L is a short and the loop is
    closed (it sets the operating point, input offset nulled); at every frequency of the
    AC run L is open and a capacitor C ties fp/fn to the AC sources +-1/2, so the
    amplifier runs open loop. The cell is unchanged (its CMFB senses its own outputs:
    the CM loop stays closed), loaded with CL per side.
    A(f) = (v(outp) - v(outn)) / (v(inp) - v(inn)) is the open-loop differential gain;
    with feedback factor 1 it is the differential loop gain.
    Writes lc_ac.dat : freq | a (complex: re im).
    Context: netlist, cell, ports, conn, lib, section, res_lib, res_section, cap_lib,
    cap_section, vdd, temp, ibias, vocm, vcm_in, cl, l_break (H), c_break (F), fstart,
    fstop, ppd. -#}
{%- import "_fda.j2" as f -%}
* lithe-tiler bench loop_lc: {{ cell }} ({{ section }} {{ res_section }} {{ cap_section }}, {{ vdd | fmt }} V, {{ temp | fmt }} C)
.include {{ netlist }}
{{ f.libs(models) }}
{{ f.supplies(vdd, ibias, vocm) }}
Vcmi cmi vss DC {{ vcm_in | fmt }}
Einp inp cmi fp fn -0.5
Einn inn cmi fp fn 0.5
Lbp outp fp {{ l_break | fmt }}
Lbn outn fn {{ l_break | fmt }}
Cbp fp acp {{ c_break | fmt }}
Cbn fn acn {{ c_break | fmt }}
Vacp acp vss DC 0 AC 0.5
Vacn acn vss DC 0 AC -0.5
CLp outp vss {{ cl | fmt }}
CLn outn vss {{ cl | fmt }}
{{ f.dut(cell, ports, conn) }}
{{ f.options("") }}
.control{{ f.mc(seed) }}
set wr_singlescale
option temp={{ temp | fmt }}
ac dec {{ ppd }} {{ fstart | fmt }} {{ fstop | fmt }}
let a = (v(outp) - v(outn)) / (v(inp) - v(inn))
wrdata lc_ac.dat a
echo {{ end_marker }}
quit
.endc
.end
