* a cell that the netlist does not define
XA a b nocell
