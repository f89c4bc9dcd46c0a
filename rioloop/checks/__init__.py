"""Own checks of built layouts that signoff does not make"""
