Instance of a subcircuit that is not defined
xa a b nocell
.end
