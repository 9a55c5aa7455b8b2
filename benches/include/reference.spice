* cocshaper testbench reference: 1 uA with its source's own leakage and capacitance

Iref 0 iref 1u
Rref iref 0 100meg
Cref iref 0 1p
