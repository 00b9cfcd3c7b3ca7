Stale cell in the layout build
==============================

After the second ``make layout``, the core's GDS extracted with every port shorted to VSS and with one sky130_fd_pr__cap_var_lvt for each pfet, while an extraction of the same cell from Magic's own database found no short. Magic's ``load`` reads a .mag of that name from the working folder when one is there, so the script drew the whole core again on top of the previous build. Devices that had moved since then overlapped their old copies, and a gate of one copy over the guard ring of the other is a varactor once the GDS is read back flat.

The script now deletes every .mag and .ext in build/layout before it loads phr_core, so each build starts from an empty cell, and the cell's instance list (read from the saved phr_core.mag) holds one instance for each device.
