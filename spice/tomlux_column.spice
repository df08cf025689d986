* Tomlux column top

.subckt tomlux_column VDDA VDDD VSS IBIAS WAKE SETTLE BOOST SHARE TX SHS SHR HOLD RST_END
+ SEL_IN0 SEL_IN1 SEL_IN2 SEL_IN3 SEL_IN4 SEL_IN5 SEL_IN6 SEL_IN7 SEL_IN8 SEL_IN9 SEL_IN10 SEL_IN11 SEL_IN12 SEL_IN13 SEL_IN14 SEL_IN15 SEL_IN16 SEL_IN17 SEL_IN18 SEL_IN19 SEL_IN20 SEL_IN21 SEL_IN22 SEL_IN23 SEL_IN24 SEL_IN25 SEL_IN26 SEL_IN27 SEL_IN28 SEL_IN29 SEL_IN30 SEL_IN31
+ RST_IN0 RST_IN1 RST_IN2 RST_IN3 RST_IN4 RST_IN5 RST_IN6 RST_IN7 RST_IN8 RST_IN9 RST_IN10 RST_IN11 RST_IN12 RST_IN13 RST_IN14 RST_IN15 RST_IN16 RST_IN17 RST_IN18 RST_IN19 RST_IN20 RST_IN21 RST_IN22 RST_IN23 RST_IN24 RST_IN25 RST_IN26 RST_IN27 RST_IN28 RST_IN29 RST_IN30 RST_IN31
+ PD0 PD1 PD2 PD3 PD4 PD5 PD6 PD7 PD8 PD9 PD10 PD11 PD12 PD13 PD14 PD15 PD16 PD17 PD18 PD19 PD20 PD21 PD22 PD23 PD24 PD25 PD26 PD27 PD28 PD29 PD30 PD31
+ OUT

* column bias, shared load and DDS
xbias IBIAS WAKE TX SETTLE BOOST HOLD SHARE VBP VCP VCN VBD VCD VBR VREF VDDA VSS column_bias
xload COL TX WAKE VBP VCP VDDA VSS column_load
xdds COL SHS SHR HOLD WAKE VBD VCD VREF OUT VDDA VSS dds

* rows: driver and pixel
xdriver0 SEL_IN0 RST_IN0 RST_END WAKE SEL0 RST0 VBR VDDD VSS row_driver
xpixel0 PD0 COL SEL0 RST0 VCN VSS pixel
xdriver1 SEL_IN1 RST_IN1 RST_END WAKE SEL1 RST1 VBR VDDD VSS row_driver
xpixel1 PD1 COL SEL1 RST1 VCN VSS pixel
xdriver2 SEL_IN2 RST_IN2 RST_END WAKE SEL2 RST2 VBR VDDD VSS row_driver
xpixel2 PD2 COL SEL2 RST2 VCN VSS pixel
xdriver3 SEL_IN3 RST_IN3 RST_END WAKE SEL3 RST3 VBR VDDD VSS row_driver
xpixel3 PD3 COL SEL3 RST3 VCN VSS pixel
xdriver4 SEL_IN4 RST_IN4 RST_END WAKE SEL4 RST4 VBR VDDD VSS row_driver
xpixel4 PD4 COL SEL4 RST4 VCN VSS pixel
xdriver5 SEL_IN5 RST_IN5 RST_END WAKE SEL5 RST5 VBR VDDD VSS row_driver
xpixel5 PD5 COL SEL5 RST5 VCN VSS pixel
xdriver6 SEL_IN6 RST_IN6 RST_END WAKE SEL6 RST6 VBR VDDD VSS row_driver
xpixel6 PD6 COL SEL6 RST6 VCN VSS pixel
xdriver7 SEL_IN7 RST_IN7 RST_END WAKE SEL7 RST7 VBR VDDD VSS row_driver
xpixel7 PD7 COL SEL7 RST7 VCN VSS pixel
xdriver8 SEL_IN8 RST_IN8 RST_END WAKE SEL8 RST8 VBR VDDD VSS row_driver
xpixel8 PD8 COL SEL8 RST8 VCN VSS pixel
xdriver9 SEL_IN9 RST_IN9 RST_END WAKE SEL9 RST9 VBR VDDD VSS row_driver
xpixel9 PD9 COL SEL9 RST9 VCN VSS pixel
xdriver10 SEL_IN10 RST_IN10 RST_END WAKE SEL10 RST10 VBR VDDD VSS row_driver
xpixel10 PD10 COL SEL10 RST10 VCN VSS pixel
xdriver11 SEL_IN11 RST_IN11 RST_END WAKE SEL11 RST11 VBR VDDD VSS row_driver
xpixel11 PD11 COL SEL11 RST11 VCN VSS pixel
xdriver12 SEL_IN12 RST_IN12 RST_END WAKE SEL12 RST12 VBR VDDD VSS row_driver
xpixel12 PD12 COL SEL12 RST12 VCN VSS pixel
xdriver13 SEL_IN13 RST_IN13 RST_END WAKE SEL13 RST13 VBR VDDD VSS row_driver
xpixel13 PD13 COL SEL13 RST13 VCN VSS pixel
xdriver14 SEL_IN14 RST_IN14 RST_END WAKE SEL14 RST14 VBR VDDD VSS row_driver
xpixel14 PD14 COL SEL14 RST14 VCN VSS pixel
xdriver15 SEL_IN15 RST_IN15 RST_END WAKE SEL15 RST15 VBR VDDD VSS row_driver
xpixel15 PD15 COL SEL15 RST15 VCN VSS pixel
xdriver16 SEL_IN16 RST_IN16 RST_END WAKE SEL16 RST16 VBR VDDD VSS row_driver
xpixel16 PD16 COL SEL16 RST16 VCN VSS pixel
xdriver17 SEL_IN17 RST_IN17 RST_END WAKE SEL17 RST17 VBR VDDD VSS row_driver
xpixel17 PD17 COL SEL17 RST17 VCN VSS pixel
xdriver18 SEL_IN18 RST_IN18 RST_END WAKE SEL18 RST18 VBR VDDD VSS row_driver
xpixel18 PD18 COL SEL18 RST18 VCN VSS pixel
xdriver19 SEL_IN19 RST_IN19 RST_END WAKE SEL19 RST19 VBR VDDD VSS row_driver
xpixel19 PD19 COL SEL19 RST19 VCN VSS pixel
xdriver20 SEL_IN20 RST_IN20 RST_END WAKE SEL20 RST20 VBR VDDD VSS row_driver
xpixel20 PD20 COL SEL20 RST20 VCN VSS pixel
xdriver21 SEL_IN21 RST_IN21 RST_END WAKE SEL21 RST21 VBR VDDD VSS row_driver
xpixel21 PD21 COL SEL21 RST21 VCN VSS pixel
xdriver22 SEL_IN22 RST_IN22 RST_END WAKE SEL22 RST22 VBR VDDD VSS row_driver
xpixel22 PD22 COL SEL22 RST22 VCN VSS pixel
xdriver23 SEL_IN23 RST_IN23 RST_END WAKE SEL23 RST23 VBR VDDD VSS row_driver
xpixel23 PD23 COL SEL23 RST23 VCN VSS pixel
xdriver24 SEL_IN24 RST_IN24 RST_END WAKE SEL24 RST24 VBR VDDD VSS row_driver
xpixel24 PD24 COL SEL24 RST24 VCN VSS pixel
xdriver25 SEL_IN25 RST_IN25 RST_END WAKE SEL25 RST25 VBR VDDD VSS row_driver
xpixel25 PD25 COL SEL25 RST25 VCN VSS pixel
xdriver26 SEL_IN26 RST_IN26 RST_END WAKE SEL26 RST26 VBR VDDD VSS row_driver
xpixel26 PD26 COL SEL26 RST26 VCN VSS pixel
xdriver27 SEL_IN27 RST_IN27 RST_END WAKE SEL27 RST27 VBR VDDD VSS row_driver
xpixel27 PD27 COL SEL27 RST27 VCN VSS pixel
xdriver28 SEL_IN28 RST_IN28 RST_END WAKE SEL28 RST28 VBR VDDD VSS row_driver
xpixel28 PD28 COL SEL28 RST28 VCN VSS pixel
xdriver29 SEL_IN29 RST_IN29 RST_END WAKE SEL29 RST29 VBR VDDD VSS row_driver
xpixel29 PD29 COL SEL29 RST29 VCN VSS pixel
xdriver30 SEL_IN30 RST_IN30 RST_END WAKE SEL30 RST30 VBR VDDD VSS row_driver
xpixel30 PD30 COL SEL30 RST30 VCN VSS pixel
xdriver31 SEL_IN31 RST_IN31 RST_END WAKE SEL31 RST31 VBR VDDD VSS row_driver
xpixel31 PD31 COL SEL31 RST31 VCN VSS pixel

* Estimated wire loads, scaled to nothing where a drawn cell's extraction carries
* the wire itself. pixel_wires and dds_wires come from the configuration's
* wire-load file. They stand for wires, not for devices, so they are plain
* capacitors.
* a 1 mm column line and its cascode gate line
cwire_col COL VSS {150f*pixel_wires}
cwire_vcn VCN VSS {150f*pixel_wires}
* row lines, 10 fF each
cwire_sel0 SEL0 VSS {10f*pixel_wires}
cwire_rst0 RST0 VSS {10f*pixel_wires}
cwire_sel1 SEL1 VSS {10f*pixel_wires}
cwire_rst1 RST1 VSS {10f*pixel_wires}
cwire_sel2 SEL2 VSS {10f*pixel_wires}
cwire_rst2 RST2 VSS {10f*pixel_wires}
cwire_sel3 SEL3 VSS {10f*pixel_wires}
cwire_rst3 RST3 VSS {10f*pixel_wires}
cwire_sel4 SEL4 VSS {10f*pixel_wires}
cwire_rst4 RST4 VSS {10f*pixel_wires}
cwire_sel5 SEL5 VSS {10f*pixel_wires}
cwire_rst5 RST5 VSS {10f*pixel_wires}
cwire_sel6 SEL6 VSS {10f*pixel_wires}
cwire_rst6 RST6 VSS {10f*pixel_wires}
cwire_sel7 SEL7 VSS {10f*pixel_wires}
cwire_rst7 RST7 VSS {10f*pixel_wires}
cwire_sel8 SEL8 VSS {10f*pixel_wires}
cwire_rst8 RST8 VSS {10f*pixel_wires}
cwire_sel9 SEL9 VSS {10f*pixel_wires}
cwire_rst9 RST9 VSS {10f*pixel_wires}
cwire_sel10 SEL10 VSS {10f*pixel_wires}
cwire_rst10 RST10 VSS {10f*pixel_wires}
cwire_sel11 SEL11 VSS {10f*pixel_wires}
cwire_rst11 RST11 VSS {10f*pixel_wires}
cwire_sel12 SEL12 VSS {10f*pixel_wires}
cwire_rst12 RST12 VSS {10f*pixel_wires}
cwire_sel13 SEL13 VSS {10f*pixel_wires}
cwire_rst13 RST13 VSS {10f*pixel_wires}
cwire_sel14 SEL14 VSS {10f*pixel_wires}
cwire_rst14 RST14 VSS {10f*pixel_wires}
cwire_sel15 SEL15 VSS {10f*pixel_wires}
cwire_rst15 RST15 VSS {10f*pixel_wires}
cwire_sel16 SEL16 VSS {10f*pixel_wires}
cwire_rst16 RST16 VSS {10f*pixel_wires}
cwire_sel17 SEL17 VSS {10f*pixel_wires}
cwire_rst17 RST17 VSS {10f*pixel_wires}
cwire_sel18 SEL18 VSS {10f*pixel_wires}
cwire_rst18 RST18 VSS {10f*pixel_wires}
cwire_sel19 SEL19 VSS {10f*pixel_wires}
cwire_rst19 RST19 VSS {10f*pixel_wires}
cwire_sel20 SEL20 VSS {10f*pixel_wires}
cwire_rst20 RST20 VSS {10f*pixel_wires}
cwire_sel21 SEL21 VSS {10f*pixel_wires}
cwire_rst21 RST21 VSS {10f*pixel_wires}
cwire_sel22 SEL22 VSS {10f*pixel_wires}
cwire_rst22 RST22 VSS {10f*pixel_wires}
cwire_sel23 SEL23 VSS {10f*pixel_wires}
cwire_rst23 RST23 VSS {10f*pixel_wires}
cwire_sel24 SEL24 VSS {10f*pixel_wires}
cwire_rst24 RST24 VSS {10f*pixel_wires}
cwire_sel25 SEL25 VSS {10f*pixel_wires}
cwire_rst25 RST25 VSS {10f*pixel_wires}
cwire_sel26 SEL26 VSS {10f*pixel_wires}
cwire_rst26 RST26 VSS {10f*pixel_wires}
cwire_sel27 SEL27 VSS {10f*pixel_wires}
cwire_rst27 RST27 VSS {10f*pixel_wires}
cwire_sel28 SEL28 VSS {10f*pixel_wires}
cwire_rst28 RST28 VSS {10f*pixel_wires}
cwire_sel29 SEL29 VSS {10f*pixel_wires}
cwire_rst29 RST29 VSS {10f*pixel_wires}
cwire_sel30 SEL30 VSS {10f*pixel_wires}
cwire_rst30 RST30 VSS {10f*pixel_wires}
cwire_sel31 SEL31 VSS {10f*pixel_wires}
cwire_rst31 RST31 VSS {10f*pixel_wires}
* DDS output inside the column
cwire_out OUT VSS {20f*dds_wires}
.ends
