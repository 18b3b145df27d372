# Boost caps drawn over the cross-coupled caps

The first layout placed each side's boost cap CB from 1 um beyond the bootstrap's start, which put it over the cross-coupled cap of that side (CXP at x = -6 um, CXN at +6 um). The Metal5 plates merged, so LVS found CB's bottom plate b joined to the opposite held node and the gate nets joined to t. The boost caps now start 6.5 um beyond the bootstrap's start, clear of the cross-coupled caps, and both sides matched.
