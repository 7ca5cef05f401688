* hand-written test input: the MOS corner, which only reaches the device files
.include "../all.spice"
