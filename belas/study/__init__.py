"""Studies run by make study"""
