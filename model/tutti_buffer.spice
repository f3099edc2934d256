* tutti_buffer as its verilog-a model, whose card tutti_buffer_model the deck gives

.subckt tutti_buffer avdd avss vref out ibias pd trim0 trim1 trim2 trim3 trim4 trim5 sel_2v5
nmodel avdd avss vref out ibias pd trim0 trim1 trim2 trim3 trim4 trim5 sel_2v5 tutti_buffer_model
.ends tutti_buffer
