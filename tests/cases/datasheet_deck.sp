* Synthetic deck that places the drawn block
xdut a b vdd vss drawn_block
.end
