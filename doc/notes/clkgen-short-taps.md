# Clock generator taps too close to build

The first delay line had a separate tap for each of the ten edge times, with two 50 ps steps (zdn rising to dbl falling, dis rising to gndp falling). A pair of minimum inverters with its gate loads takes about 120 ps, so those taps landed late and pushed every later phase out. Each pair now shares one tap. The two edges of a pair fall on opposite clock edges, so the order within each edge is unchanged, and the 50 ps offsets in the timing table are not kept.
