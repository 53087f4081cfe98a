"""Views derived from the characterised library: the Liberty reader and the Verilog models"""
