# rhigh implant layers

Magic draws the rhigh resistor with its poly, the GatPoly heads and the salicide block, but its GDS has no nSD (7/0) or EXTBlock (111/0) over the body. Once Magic's full DRC style has been loaded, as the layout script does to check each cell, the GDS also loses pSD over the body. The kit's KLayout deck then reads no resistor. LVS found 0 rhigh devices in the layout of transducer_amp, and in transducer_path it refused the string with the message that the resistor has no EXTBlock and so is no device.

layout/rhigh_layers.py runs after Magic and adds pSD, nSD and EXTBlock 0.18 um around the resistor poly and its heads, as the kit's PCell draws them, inside the cell that holds the resistor. A second run changes nothing.

The added EXTBlock then sat 0.2 um from the pSD of the resistor's guard ring, against 0.31 um (EXTB.c). The ring is set back from the body (res_diff_spacing and end_spacing of 0.64 um).
