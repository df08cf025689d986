* Tomlux wire loads: DDS drawn, pixel schematic
.param pixel_wires=1 dds_wires=0
