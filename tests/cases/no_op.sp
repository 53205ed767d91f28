Bulk divider with no dc path
* The middle node hangs on capacitors alone, as a bulk would without its pseudo-resistors.
* Newton, gmin stepping and source stepping all fail; only the transient fallback gives an op.
V1 in 0 1
C1 in bulk 1p
C2 bulk 0 1p
R1 in 0 1k
.control
op
print v(bulk)
.endc
.end
