* int2's switch gates on clockgen's phase outputs
cp1 p1 0 40f
cp1b p1b 0 40f
cp1e p1e 0 30f
cp1eb p1eb 0 10f
cp2 p2 0 40f
cp2b p2b 0 10f
cp2e p2e 0 30f
cp2eb p2eb 0 10f
