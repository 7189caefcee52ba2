Deck with no MOS device
r1 a 0 1k
.end
