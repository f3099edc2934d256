* tutti_buffer

.subckt tutti_buffer avdd avss vref out ibias pd trim0 trim1 trim2 trim3 trim4 trim5

xamp avdd avss vref out out ibias pd trim0 trim1 trim2 trim3 trim4 trim5 tutti_amp

* feedback wire from the pin back to inm
cwire_feedback out avss 20f

.ends tutti_buffer
