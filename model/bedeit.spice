* The Verilog-A model in place of the top cell. The card bedeit_fitted comes from bedeit.model_fit.
.subckt bedeit vdd vccd vss vinp vinn vref rst out
Ndriver vdd vccd vss vinp vinn vref rst out bedeit_fitted
.ends bedeit
