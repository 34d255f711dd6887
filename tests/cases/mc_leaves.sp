* mc_leaves: unit sg13_hv leaves biased alike, for the Monte Carlo draw test
* (tests/test_mc.py): three of each kind with mm_ok=0 (no local draw: only the global
* draw of the kit's _stat section moves them) and three with mm_ok=1 (global and local).
* Pins: vdd (drains of the NMOS, sources and wells of the PMOS), vss, gn (NMOS gates),
* gp (PMOS gates).
.subckt mc_leaves vdd vss gn gp
XNG0 vdd gn vss vss sg13_hv_nmos w=1u l=1u ng=1 m=1 mm_ok=0
XNG1 vdd gn vss vss sg13_hv_nmos w=1u l=1u ng=1 m=1 mm_ok=0
XNG2 vdd gn vss vss sg13_hv_nmos w=1u l=1u ng=1 m=1 mm_ok=0
XNL0 vdd gn vss vss sg13_hv_nmos w=1u l=1u ng=1 m=1 mm_ok=1
XNL1 vdd gn vss vss sg13_hv_nmos w=1u l=1u ng=1 m=1 mm_ok=1
XNL2 vdd gn vss vss sg13_hv_nmos w=1u l=1u ng=1 m=1 mm_ok=1
XPG0 vss gp vdd vdd sg13_hv_pmos w=1u l=1u ng=1 m=1 mm_ok=0
XPG1 vss gp vdd vdd sg13_hv_pmos w=1u l=1u ng=1 m=1 mm_ok=0
XPG2 vss gp vdd vdd sg13_hv_pmos w=1u l=1u ng=1 m=1 mm_ok=0
XPL0 vss gp vdd vdd sg13_hv_pmos w=1u l=1u ng=1 m=1 mm_ok=1
XPL1 vss gp vdd vdd sg13_hv_pmos w=1u l=1u ng=1 m=1 mm_ok=1
XPL2 vss gp vdd vdd sg13_hv_pmos w=1u l=1u ng=1 m=1 mm_ok=1
.ends mc_leaves
