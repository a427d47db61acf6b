"""Javrel resistor bank tools"""
