"""Logic testbench"""
