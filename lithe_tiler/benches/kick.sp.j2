{#- A common-mode current kick in the unity-gain resistive loop of the follow bench (r_in,
    r_f, CL per side, source halves +-Vd/2 around vocm), Vd held at vk: kick_i into each
    output for kick_t at t1 (pushes the output CM up), then kick_i out of each output for
    kick_t at t2 (pushes it down), each followed by kick_settle. The transient starts
    from the operating point at vk. The output CM is read just before t1 (cm0), just
    before t2 (cm1) and at the end (cm2); with one CM state the kicks move it for a while
    only: cm1 and cm2 return to cm0.
    The operating point goes straight to gmin stepping (noopiter), as in the follow bench.
    Writes kick.dat : one row: cm0 cm1 cm2 (V), then the largest and least CM over the
    run (V).
    Context: netlist, cell, ports, conn, models, seed, vdd, temp, ibias, vocm, cl (F),
    r_in, r_f (Ohm), vk (V), kick_i (A), t1, t2, kick_t, t_end, tmax (s). -#}
{%- import "_fda.j2" as f -%}
* lithe-tiler bench kick: {{ cell }} ({{ section }} {{ res_section }} {{ cap_section }}, {{ vdd | fmt }} V, {{ temp | fmt }} C)
.include {{ netlist }}
{{ f.libs(models) }}
{{ f.supplies(vdd, ibias, vocm) }}
Vd vd vss DC {{ vk | fmt }}
Esp sp vocm vd vss 0.5
Esn sn vocm vd vss -0.5
Rinp sp inp {{ r_in | fmt }}
Rinn sn inn {{ r_in | fmt }}
Rfp outn inp {{ r_f | fmt }}
Rfn outp inn {{ r_f | fmt }}
CLp outp vss {{ cl | fmt }}
CLn outn vss {{ cl | fmt }}
Ikup1 vss outp DC 0 PULSE(0 {{ kick_i | fmt }} {{ t1 | fmt }} 10n 10n {{ kick_t | fmt }} 1)
Ikup2 vss outn DC 0 PULSE(0 {{ kick_i | fmt }} {{ t1 | fmt }} 10n 10n {{ kick_t | fmt }} 1)
Ikdn1 outp vss DC 0 PULSE(0 {{ kick_i | fmt }} {{ t2 | fmt }} 10n 10n {{ kick_t | fmt }} 1)
Ikdn2 outn vss DC 0 PULSE(0 {{ kick_i | fmt }} {{ t2 | fmt }} 10n 10n {{ kick_t | fmt }} 1)
{{ f.dut(cell, ports, conn) }}
{{ f.options("reltol=1e-5 vntol=1e-9 abstol=1e-14 noopiter") }}
.control{{ f.mc(seed) }}
option temp={{ temp | fmt }}
save outp outn
tran {{ tmax | fmt }} {{ t_end | fmt }} 0 {{ tmax | fmt }}
let cm = (v(outp) + v(outn)) / 2
meas tran cm0 find cm at={{ (t1 * 0.98) | fmt }}
meas tran cm1 find cm at={{ (t2 - 1e-8) | fmt }}
meas tran cm2 find cm at={{ t_end | fmt }}
meas tran cmhi max cm
meas tran cmlo min cm
echo $&cm0 $&cm1 $&cm2 $&cmhi $&cmlo > kick.dat
echo {{ end_marker }}
quit
.endc
.end
