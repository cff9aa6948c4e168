* Static (leakage) currents of {cell}: one copy per input state, each with its own supplies.
{copies}
.control
op
print {vectors}
.endc
.end
