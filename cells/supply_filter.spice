* ==============================================================================
* supply_filter.spice  RC low-pass of one rail of a domain
* ==============================================================================
* The rail reaches filtered through the resistor. The MOS capacitor always
* sits across the filtered domain, gate on its top, so filtered is tied to
* top when the top rail is filtered and to bottom when the bottom one is.

.subckt supply_filter rail filtered top bottom vss

xr rail filtered vss rppd w=40u l=0.6u b=0                     $ 4 ohm, 20 mV at 5 mA
xc bottom top bottom bottom sg13_lv_nmos w=1200u l=10u ng=120   $ 152 pF, corner 260 MHz

.ends supply_filter
