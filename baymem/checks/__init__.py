"""Own checks of layouts and extracted netlists"""
