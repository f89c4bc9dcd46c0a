"""Shared views and reports: LEF abstracts, xschem netlisting and tables of signoff values"""
