"""Floating resistor: its sizing, and the post scripts of its benches in tb/"""
