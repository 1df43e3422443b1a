# ---------------------------------------------------------------------------
# probe.tcl : four met2 strips extracted for a hand calculation
# ---------------------------------------------------------------------------

# Strips 20 um apart, so that they couple only to the substrate
load probe -silent
foreach {net x0 y0 x1 y1} {
    DA  0  0 10 0.3
    DB  0 30 10 30.6
    GA 30  0 40 0.3
    GB 30 30 40 30.6
} {
    box ${x0}um ${y0}um ${x1}um ${y1}um
    paint m2
    label $net FreeSans 0.1um 0 0 0 c m2
    port make
}
save probe
extract all
ext2spice cthresh 0
ext2spice subcircuit top on
ext2spice
quit -noprompt
