# Via pads on neighbouring trim-array tracks

The Metal3 tracks of the trim array first sat on a 0.5 µm pitch with 0.3 µm via pads. Where two pads on neighbouring tracks overlapped in x, they were 0.2 µm apart, under M3.b and M4.b (0.21 µm). This happened in the switch channel (an MT gate riser beside a bottom-plate riser), at the pin drops beside the side-select gates near the centre line, and where the stp_pb riser met the select inverter's output.

The switch channel and the bottom-plate collectors now use a 0.6 µm pitch. stp takes the lowest track of the logic channel, so its pin drop on the centre line has no pad beside it, and the other pins were reordered to keep clear of the select gates. The stp_pb riser lands on the via of the NAND gate that it belongs to.

The holdp label was first placed on the held-node bus under the TopMetal2 riser of the outer column, and Magic wrote it as TopMetal2 text. Both buses now run out to 17.6 µm from the centre line, past the risers, so each held-node pin is labelled on TopMetal1.
