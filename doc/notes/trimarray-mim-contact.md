# Trim units drawn without a top contact

The first drawing of the trim array took the kit's Magic generator for the 1.15 µm cap_cmim units and the 1.3 µm kick-back capacitors as it stands. The generator insets the top-plate contact area 0.2 µm inside the MIM, and the GDS writer keeps 0.36 µm of border around each 0.42 µm TopVia1 cut, so a contact area of 0.75 µm got no cut at all. The KLayout deck reported MIM.h on all 62 capacitors, and LVS found every top plate floating.

The kit's rules allow the unit (MIM.a 1.14 µm, MIM.d 0.36 µm, and one 0.42 µm cut fits in 1.14 µm), so the unit size stays at 1.15 µm and the trim step is unchanged. The trim array's proc in layout/cabhold_core.tcl now passes the generator an inset of (w − 1.14)/2, which leaves exactly one cut in each capacitor.
