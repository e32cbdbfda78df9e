* no bridge_cell here, so the schematic's is used
