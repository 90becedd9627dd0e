"""Charge model of the nep-monitor-adc converter"""
