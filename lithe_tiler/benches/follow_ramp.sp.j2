{#- The second method of the follow bench: the same unity-gain resistive loop (r_in, r_f,
    CL per side, source halves +-Vd/2 around vocm) driven by a slow ramp instead of DC
    sweeps: Vd held at 0 until t0, up to +vend over ramp_time, back to 0 over ramp_time,
    down to -vend over ramp_time (a transient stays on the state it starts in, as the
    continued DC sweep up from 0 does).
    Writes follow_ramp.dat : time | v(vd) v(outp) v(outn) (V).
    Context: netlist, cell, ports, conn, models, seed, vdd, temp, ibias, vocm, cl (F),
    r_in, r_f (Ohm), vend (V), t0, ramp_time, tmax (s). -#}
{%- import "_fda.j2" as f -%}
* lithe-tiler bench follow_ramp: {{ cell }} ({{ section }} {{ res_section }} {{ cap_section }}, {{ vdd | fmt }} V, {{ temp | fmt }} C)
.include {{ netlist }}
{{ f.libs(models) }}
{{ f.supplies(vdd, ibias, vocm) }}
Vd vd vss DC 0 PWL(0 0 {{ t0 | fmt }} 0 {{ (t0 + ramp_time) | fmt }} {{ vend | fmt }} {{ (t0 + 2 * ramp_time) | fmt }} 0 {{ (t0 + 3 * ramp_time) | fmt }} {{ (-vend) | fmt }})
Esp sp vocm vd vss 0.5
Esn sn vocm vd vss -0.5
Rinp sp inp {{ r_in | fmt }}
Rinn sn inn {{ r_in | fmt }}
Rfp outn inp {{ r_f | fmt }}
Rfn outp inn {{ r_f | fmt }}
CLp outp vss {{ cl | fmt }}
CLn outn vss {{ cl | fmt }}
{{ f.dut(cell, ports, conn) }}
{{ f.options("reltol=1e-5 vntol=1e-9 abstol=1e-14") }}
.control{{ f.mc(seed) }}
set wr_singlescale
option temp={{ temp | fmt }}
save vd outp outn
tran {{ tmax | fmt }} {{ (t0 + 3 * ramp_time) | fmt }} 0 {{ tmax | fmt }}
wrdata follow_ramp.dat v(vd) v(outp) v(outn)
echo {{ end_marker }}
quit
.endc
.end
