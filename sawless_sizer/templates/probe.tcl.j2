# device probe, written by `sawless-sizer layout`; do not edit
drc off
units microns
load probe -force
box 0um 0um 0um 0um
magic::gencell sg13g2::{{ device }} devprobe {{ params }}
select cell devprobe
set name [instance list celldef]
load $name
save $name
puts "PROBE_CELL $name"
quit -noprompt
