* Synthetic deck of a schematic block alone
xdut a b vdd vss schematic_block
.end
