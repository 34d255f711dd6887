{#- Phase margin and crossover of the FDA's CM loop by a second method: the CMFB loop
    broken by a large L and C at its sense pins. The cell is the probe view
    (netlist.split_sense): the CMFB sense gates on outp_s/outn_s. Each sense pin takes
    its output through an inductor L (at DC a short: the CM loop is closed and sets the
    operating point) and, through a capacitor C, an AC source (+1/2 on both: CM drive), so
    at every frequency of the AC run the CM loop is open at the sense pins. The
    differential loop stays closed (feedback factor 1 through ideal VCVS, as the
    loop-gain bench); CL per side on the outputs.
    T_cm(f) = -(v(outp) + v(outn)) / (v(outp_s) + v(outn_s)): the CM return over the CM
    drive at the sense pins.
    Writes lccm_ac.dat : freq | t (complex: re im).
    Context: netlist, cell, ports, conn, lib, section, res_lib, res_section, cap_lib,
    cap_section, vdd, temp, ibias, vocm, vcm_in, cl, l_break (H), c_break (F), fstart,
    fstop, ppd. -#}
{%- import "_fda.j2" as f -%}
* lithe-tiler bench loop_lc_cm: {{ cell }} ({{ section }} {{ res_section }} {{ cap_section }}, {{ vdd | fmt }} V, {{ temp | fmt }} C)
.include {{ netlist }}
{{ f.libs(models) }}
{{ f.supplies(vdd, ibias, vocm) }}
Vcmi cmi vss DC {{ vcm_in | fmt }}
Einp inp cmi outp outn -0.5
Einn inn cmi outp outn 0.5
Lsp outp sp {{ l_break | fmt }}
Lsn outn sn {{ l_break | fmt }}
Csp sp acc {{ c_break | fmt }}
Csn sn acc {{ c_break | fmt }}
Vacc acc vss DC 0 AC 0.5
CLp outp vss {{ cl | fmt }}
CLn outn vss {{ cl | fmt }}
{{ f.dut(cell, ports, conn) }}
{{ f.options("") }}
.control{{ f.mc(seed) }}
set wr_singlescale
option temp={{ temp | fmt }}
ac dec {{ ppd }} {{ fstart | fmt }} {{ fstop | fmt }}
let t = -(v(outp) + v(outn)) / (v(sp) + v(sn))
wrdata lccm_ac.dat t
echo {{ end_marker }}
quit
.endc
.end
