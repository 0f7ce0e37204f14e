* a block without its end
*@block copies
x1 a y cell
