"""BELAS benches"""
