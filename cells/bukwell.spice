* Bukwell tops: the harvester, and the monitor that runs from VOUT
.subckt monitor vout gnd pg trim0 trim1 trim2 trim3
xstore vout gnd cstore
xbias vout gnd vref icmp ilim vcopy bias
xref vref vcopy gnd vref
xdiv vout gnd tap_lim t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 divider
xpg vout gnd vref vcopy icmp trim0 trim1 trim2 trim3 pg t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 pg_comp
xlim vout gnd tap_lim vref ilim limiter
.ends monitor

.subckt bukwell rf vout gnd pg trim0 trim1 trim2 trim3
xrect rf vout gnd rect_core
xmon vout gnd pg trim0 trim1 trim2 trim3 monitor
.ends bukwell

.subckt bukwell_base rf vout gnd pg trim0 trim1 trim2 trim3
xrect rf vout gnd rect_base
xmon vout gnd pg trim0 trim1 trim2 trim3 monitor
.ends bukwell_base
