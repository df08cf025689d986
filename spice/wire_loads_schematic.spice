* Tomlux wire loads: pixel and DDS both schematic
.param pixel_wires=1 dds_wires=1
