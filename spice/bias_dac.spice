* WELL BIAS DAC
.subckt bias_dac trim0 trim1 trim2 trim3 nwell rail vdd vss en nbias
xstring rail vss trim0 trim1 trim2 trim3 tap vdd dac_string
xbuffer vdd vss en nbias tap nwell nwell rail well_buffer
.ends bias_dac
