* ---------------------------------------------------------------------------
* seg_stage.spice    segmented switch with its three gate drivers
* ---------------------------------------------------------------------------

.subckt seg_stage BOT VOUT IN1 IN2 IN5 GS1 GS2 GS5 VIN VSS

* drivers stacked above the switch, segment 5 lowest; the gate nets are
* drawn, so they carry no estimated wire load
xdg1  IN1  GS1  VIN  VSS  gate_driver
xdg2  IN2  GS2  VIN  VSS  gate_driver
xdg5  IN5  GS5  VIN  VSS  gate_driver

xseg  BOT  VOUT  GS1  GS2  GS5  VSS  seg_switch

.ends seg_stage
