* cells for the deck runner tests
.subckt divider top middle bottom
r1 top middle 1k
r2 middle bottom 3k
.ends
