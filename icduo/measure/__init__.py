"""Measurements: the ngspice runner and the project's own benches"""
