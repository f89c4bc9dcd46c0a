"""Shared extraction: wire resistance and capacitance of a built layout on the schematic's devices and names"""
