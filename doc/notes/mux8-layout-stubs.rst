Broken stubs in the first mux layout
====================================

The first build of layout/phr_mux8.tcl passed neither LVS (438 nets in the layout against 67) nor DRC (met3 spacing and minimum area, 472 places in KLayout). Each device's jogs end in met3 pads at their slot, and the stub that takes a slot down to its track in the channel started below the lowest pad instead of above the highest one, so every pad above the lowest was a met3 island and most terminals were open. The stub now starts 0.2 um above the highest pad of its slot, as in the other leaves' rows, and the next build passed DRC in KLayout and Magic and matched its schematic.
