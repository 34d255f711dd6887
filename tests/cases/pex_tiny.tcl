# pex_tiny: test cell for parasitic extraction, generated; do not edit
crashbackups stop
cellname rename (UNNAMED) pex_tiny
load pex_tiny
snap internal
proc place {name gen x y args} {
    box 0 0 0 0
    eval magic::gencell sg13g2::$gen $name $args
    select cell $name
    set bb [box values]
    set cx [expr {([lindex $bb 0] + [lindex $bb 2]) / 2.0}]
    set cy [expr {([lindex $bb 1] + [lindex $bb 3]) / 2.0}]
    move [expr {$x - $cx}]um [expr {$y - $cy}]um
    select clear
}
proc rect {layer x1 y1 x2 y2} { box ${x1}um ${y1}um ${x2}um ${y2}um; paint $layer }
proc pin {name layer x y} {
    box [expr {$x - 0.05}]um [expr {$y - 0.05}]um [expr {$x + 0.05}]um [expr {$y + 0.05}]um
    paint $layer
    label $name c $layer
}
place MA sg13_hv_nmos 0 0 w 2 l 1 nf 1 guard 1 doports 0 botc 0
place MB sg13_hv_nmos 2.4 0 w 2 l 1 nf 1 guard 1 doports 0 botc 0
place MP sg13_hv_pmos 1.2 6 w 1.5 l 0.5 nf 2 guard 1 doports 0 botc 0
# common source of MA/MB: both source pads down to one Metal2 strap
rect metal2 -0.79 -3.0 -0.59 0.0
rect metal2 1.61 -3.0 1.81 0.0
rect metal2 -0.79 -3.0 1.81 -2.7
# MP: join the two gate pads, and the two source pads below the drain pad
rect metal2 0.62 6.73 1.78 7.02
rect metal2 0.22 4.5 0.42 5.4
rect metal2 1.98 4.5 2.18 5.4
rect metal2 0.22 4.5 2.18 4.7
pin tail metal2 0.5 -2.85
pin ga   metal2 0 1.1
pin gb   metal2 2.4 1.1
pin da   metal2 0.69 0
pin db   metal2 3.09 0
pin vss  metal1 -1.1 -1.45
pin gp   metal2 1.2 6.88
pin out  metal2 1.2 5.5
pin ps   metal2 1.2 4.6
pin vdd  metal1 -0.05 7.25
select top cell
port makeall
writeall force
gds write pex_tiny.gds
puts stdout "PEX-TINY-DONE"
quit -noprompt
