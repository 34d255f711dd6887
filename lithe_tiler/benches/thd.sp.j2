{#- Harmonic distortion of vod in the unity-gain resistive loop of the follow bench (r_in,
    r_f, CL per side, source halves +-Vd/2 around vocm): Vd a sine of amplitude vpp/2 at
    freq, periods_settle periods before the periods analysed. ngspice's own fourier of
    vod over the last period (its THD over harmonics 2..nfreqs-1 goes to the log), and
    vod over the analysed periods for the second method (an FFT over all of them).
    Writes thd.dat : time | v(outp) v(outn) (V) from tstart to tstop; the log holds
    "Fourier analysis for vod" with its THD (percent).
    Context: netlist, cell, ports, conn, models, seed, vdd, temp, ibias, vocm, cl (F),
    r_in, r_f (Ohm), vpp (V), freq (Hz), tstart, tstop, tstep (s), nfreqs. -#}
{%- import "_fda.j2" as f -%}
* lithe-tiler bench thd: {{ cell }} ({{ section }} {{ res_section }} {{ cap_section }}, {{ vdd | fmt }} V, {{ temp | fmt }} C)
.include {{ netlist }}
{{ f.libs(models) }}
{{ f.supplies(vdd, ibias, vocm) }}
Vd vd vss DC 0 SIN(0 {{ (vpp / 2) | fmt }} {{ freq | fmt }})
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
set nfreqs={{ nfreqs }}
option temp={{ temp | fmt }}
save outp outn
tran {{ tstep | fmt }} {{ tstop | fmt }} {{ tstart | fmt }} {{ tstep | fmt }}
let vod = v(outp) - v(outn)
fourier {{ freq | fmt }} vod
wrdata thd.dat v(outp) v(outn)
echo {{ end_marker }}
quit
.endc
.end
