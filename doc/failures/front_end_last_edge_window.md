# Last front_end edge measured past the end of the run

At ss_1v62_0C the front_end bench counted three missed edges, all of them the final edge at 13.6 ns, whose onb crossing came after the 14 ns end of the transient. The search window of each edge ends 500 ps after the edge, so the run now ends at 14.2 ns, and missed_edges reads 0 at every corner.
