{#- CMFB open-loop gain by a second, DC method: the output CM shift for a CM current
    injected into both outputs, with the CM loop open against closed.
    The cell is the probe view (netlist.split_sense): the CMFB sense gates on outp_s/outn_s.
    Closed: the sense pins follow the outputs (ideal VCVS of gain 1 in series with a 0 V
    source). Open: the VCVS gains are altered to 0 and the sources hold the sense pins at
    the closed loop's output voltages. The differential loop stays closed throughout
    (feedback factor 1 through ideal VCVS, as the loop-gain bench).
    The injected current is i = v(ctl) uA into each output (VCCS). Closed: a DC sweep of i
    over +-di_closed. Open: the open loop's CM gain is so high that the held sense
    voltages (good to the solver's tolerance) put its balance some uA away from i = 0, so
    i is swept from 0 to +-i_open; the caller takes the slope where the output CM
    crosses the closed loop's. slope_open / slope_closed = 1 + T_cm(0).
    Writes, each as i (uA) | dv (V), dv = CM output (v(outp) + v(outn))/2 minus the
    closed loop's at i = 0 (taken in ngspice at full precision):
      cm_closed.dat, cm_open_up.dat (i rising from 0), cm_open_dn.dat (i falling from 0).
    Context: netlist, cell, ports, conn, lib, section, res_lib, res_section, cap_lib,
    cap_section, vdd, temp, ibias, vocm, vcm_in, di_closed (uA), i_open (uA),
    i_step (uA). -#}
{%- import "_fda.j2" as f -%}
* lithe-tiler bench cmfb_dc: {{ cell }} ({{ section }} {{ res_section }} {{ cap_section }}, {{ vdd | fmt }} V, {{ temp | fmt }} C)
.include {{ netlist }}
{{ f.libs(models) }}
{{ f.supplies(vdd, ibias, vocm) }}
Vcmi cmi vss DC {{ vcm_in | fmt }}
Einp inp cmi outp outn -0.5
Einn inn cmi outp outn 0.5
* the CMFB sense pins: v(sp) = v(hp) + g v(outp), g = 1 closed, 0 open
Esp sp hp outp vss 1
Esn sn hn outn vss 1
Vhp hp vss DC 0
Vhn hn vss DC 0
* the CM current into each output: 1 uA per volt of v(ctl)
Vctl ctl vss DC 0
Gip vss outp ctl vss 1e-6
Gin vss outn ctl vss 1e-6
{{ f.dut(cell, ports, conn) }}
{{ f.options("reltol=1e-6 vntol=1e-10 abstol=1e-15") }}
.control{{ f.mc(seed) }}
set wr_singlescale
option temp={{ temp | fmt }}
op
let vp0 = v(outp)
let vn0 = v(outn)
let v0 = (v(outp) + v(outn)) / 2
dc vctl {{ (-di_closed) | fmt }} {{ di_closed | fmt }} {{ (di_closed / 2) | fmt }}
let dv = (v(outp) + v(outn)) / 2 - op1.v0
wrdata cm_closed.dat dv
alter esp gain=0
alter esn gain=0
alter vhp dc = op1.vp0
alter vhn dc = op1.vn0
dc vctl 0 {{ i_open | fmt }} {{ i_step | fmt }}
let dv = (v(outp) + v(outn)) / 2 - op1.v0
wrdata cm_open_up.dat dv
dc vctl 0 {{ (-i_open) | fmt }} {{ (-i_step) | fmt }}
let dv = (v(outp) + v(outn)) / 2 - op1.v0
wrdata cm_open_dn.dat dv
echo {{ end_marker }}
quit
.endc
.end
