* Tomlux wire loads: pixel drawn, DDS schematic
.param pixel_wires=0 dds_wires=1
