# tm_fvs layout picture

# Magic run without a display has no colour map, so the kit's plot style
# draws nothing but contacts. A copy of the kit's technology with its own
# plot section loads the colour map and display styles from Magic's library.
set kit $env(PDK_ROOT)/ihp-sg13g2/libs.tech/magic
set gds build/layout/tm_fvs.gds
set picture build/layout/tm_fvs.pnm
set plot_tech build/layout/tm_fvs_plot.tech
set width 500

# Write the technology copy
set source [open $kit/ihp-sg13g2.tech]
set text [read $source]
close $source
regsub -all -line {^include (\S+)} $text "include $kit/\\1" text
set plot {plot
  style pnm
    color
    dstyle
    draw nwell bccd
    draw ndiff ndiffusion
    draw pdiff pdiffusion
    draw psd pdiff_in_pwell
    draw nsd ndiff_in_nwell
    draw nfet ntransistor
    draw pfet ptransistor
    draw poly polysilicon
    draw m1 metal1
    draw m2 metal2
    draw m3 metal3
    draw m4 highvolt_nwell
    map ndc ndiff m1
    map pdc pdiff m1
    map psc psd m1
    map nsc nsd m1
    map pc poly m1
    map via1 m1 m2
    map via2 m2 m3
    map via3 m3 m4
end
}
if {![regsub -line {^plot\n(.*\n)*?end\n} $text $plot text]} {
    puts stderr "tm_fvs_png: no plot section in $kit/ihp-sg13g2.tech"
    exit 1
}
set sink [open $plot_tech w]
puts -nonewline $sink $text
close $sink

# Plot the whole cell
tech load $plot_tech
gds read $gds
load tm_fvs
select top cell
plot pnm $picture $width
puts "tm_fvs_png: wrote $picture, $width pixels wide"
quit -noprompt
