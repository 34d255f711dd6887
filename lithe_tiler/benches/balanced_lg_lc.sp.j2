{#- The second method of the balanced_lg bench: the CM return ratio of the balanced unit
    near DC by another route than Tian's probe -- Blackman's impedance relation at the
    outputs, with the CM loop broken by a large L/C at the FDA's control pins (its CMFB
    sense gates and its input CM), not at the outputs: the output CM's impedance with the
    loop closed is its impedance with every CM feedback path broken, the loads kept, over
    1 + T (the output CM held, no CM path is left, so T is the whole CM return ratio).
    The unit of balanced.sp.j2 around the probe view (amp.split_sense), the outputs one
    node each (no probe). An AC current of 1 A is injected into each output (Iip, Iin);
    z = AC output CM per A, at the one frequency f0.
    Closed (first AC run): the sense pins follow the outputs, v(senp) = v(outp), and the
    FDA's input pins follow the unit's input nodes, v(ipd) = v(inp) + v(dcm) with
    v(dcm) = v(gcm) - v(icm), v(gcm) = v(icm) (icm: the network's input CM).
    Open (second AC run): the sense pins and gcm read the same voltages through the
    break instead (an ideal buffer, l_break in series, c_break to ground): equal at DC,
    so the operating point is the closed loop's, and near zero at f0, so the FDA's input
    CM and its sense gates hold while its differential input still follows the network
    (the differential loop stays closed). The FDA's inputs and sense gates draw no
    current: the network loads the outputs alike in both runs.
    T = z_open / z_closed - 1 (> 0 for negative feedback, the loop_gain convention).
    Writes:
      bal_lc_op.dat : one row: v(outp) v(outn) (V)
      bal_lc_ac.dat : freq | z_closed z_open (complex: re im each; V/A of output CM)
    Context: netlist, cell, ports, conn, models, seed, vdd, temp, ibias, vocm, cl (F),
    vin_p, vin_n (V), r_in, r_f (Ohm), f0 (Hz), l_break (H), c_break (F). -#}
{%- import "_fda.j2" as f -%}
* lithe-tiler bench balanced_lg_lc: {{ cell }} ({{ section }} {{ res_section }} {{ cap_section }}, {{ vdd | fmt }} V, {{ temp | fmt }} C)
.include {{ netlist }}
{{ f.libs(models) }}
{{ f.supplies(vdd, ibias, vocm) }}
Vsp srcp vss DC {{ vin_p | fmt }}
Vsn srcn vss DC {{ vin_n | fmt }}
Rinp srcp inp {{ r_in | fmt }}
Rinn srcn inn {{ r_in | fmt }}
Rfp outn inp {{ r_f | fmt }}
Rfn outp inn {{ r_f | fmt }}
CLp outp vss {{ cl | fmt }}
CLn outn vss {{ cl | fmt }}
* the network's input CM, and its copy through the break
Eicm1 icm icmx inp vss 0.5
Eicm2 icmx vss inn vss 0.5
Licm icm icml {{ l_break | fmt }}
Cicm icml vss {{ c_break | fmt }}
* v(gcm) = a v(icm) + b v(icml): closed a = 1, b = 0; open a = 0, b = 1
Egcm1 gcm gcmx icm vss 1
Egcm2 gcmx vss icml vss 0
Edcm dcm dcmx gcm vss 1
Edcmx dcmx vss icm vss -1
* the FDA's input pins: v(ipd) = v(inp) + v(dcm), v(ind) = v(inn) + v(dcm)
Eipd ipd dcm inp vss 1
Eind ind dcm inn vss 1
* the outputs through the break
Ebp obp vss outp vss 1
Ebn obn vss outn vss 1
Lbp obp outpl {{ l_break | fmt }}
Lbn obn outnl {{ l_break | fmt }}
Cbp outpl vss {{ c_break | fmt }}
Cbn outnl vss {{ c_break | fmt }}
* the CMFB sense pins: v(senp) = a v(outp) + b v(outpl), a and b as above
Esenp1 senp senpx outp vss 1
Esenp2 senpx vss outpl vss 0
Esenn1 senn sennx outn vss 1
Esenn2 sennx vss outnl vss 0
* the CM current into each output
Iip vss outp DC 0 AC 1
Iin vss outn DC 0 AC 1
{{ f.dut(cell, ports, conn) }}
{{ f.options("reltol=1e-6 vntol=1e-10 abstol=1e-15") }}
.control{{ f.mc(seed) }}
set wr_singlescale
option temp={{ temp | fmt }}
op
echo $&v(outp) $&v(outn) > bal_lc_op.dat
* ---- 1: closed
ac lin 1 {{ f0 | fmt }} {{ f0 | fmt }}
let z = (v(outp) + v(outn)) / 2
* ---- 2: every CM path broken at the FDA's control pins
alter egcm1 gain=0
alter egcm2 gain=1
alter esenp1 gain=0
alter esenp2 gain=1
alter esenn1 gain=0
alter esenn2 gain=1
ac lin 1 {{ f0 | fmt }} {{ f0 | fmt }}
let z_closed = ac1.z
let z_open = (v(outp) + v(outn)) / 2
wrdata bal_lc_ac.dat z_closed z_open
echo {{ end_marker }}
quit
.endc
.end
