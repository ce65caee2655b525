Colfold header without mismatch lines
.temp 27
