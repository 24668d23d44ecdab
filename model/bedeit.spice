* The Verilog-A model in place of the top cell. The card bedeit_fitted comes from bedeit.model_fit.
.subckt bedeit vdd vccd vss vinp vinn vref rst hold slow out
Ndriver vdd vccd vss vinp vinn vref rst hold slow out bedeit_fitted
.ends bedeit
