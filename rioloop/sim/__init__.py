"""Shared simulation machinery: kit corners and ngspice runs, device tables, deck writing and sweep reading"""
