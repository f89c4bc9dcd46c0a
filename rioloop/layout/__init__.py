"""Shared layout machinery: GDS reading, the kit's layer stack, device blocks, drawing, rows and routing"""
