# Logic flow: power activity found ten gray count registers

The power step sets the switching activity of each count register by its bit, and stops unless it finds all eleven gray bits. On the first run it found ten, because synthesis merges the top gray bit with the top binary bit, which hold the same value. The step now takes the top binary register for gray bit 10, with the activity of a top bit (one toggle every 1024 counts), which is what both bits have.
