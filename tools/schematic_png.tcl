# Schematic picture from xschem

# Find the schematic's extent in the fitted window
xschem zoom_full
set zoom [xschem get zoom]
set left [expr {-[xschem get xorigin]}]
set top [expr {-[xschem get yorigin]}]
set right [expr {$left + [winfo width .drw] * $zoom}]
set bottom [expr {$top + [winfo height .drw] * $zoom}]

# Print at a fixed scale, so that text has the same size in every picture
set scale $env(SCHEMATIC_SCALE)
set width [expr {round(($right - $left) * $scale)}]
set height [expr {round(($bottom - $top) * $scale)}]
puts "schematic_png: [xschem get current_name], $width x $height pixels before trimming"
xschem print png $env(SCHEMATIC_PICTURE) $width $height $left $top $right $bottom

xschem exit closewindow force
