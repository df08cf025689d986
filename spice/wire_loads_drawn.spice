* Tomlux wire loads: pixel and DDS both drawn, their wires extracted
.param pixel_wires=0 dds_wires=0
