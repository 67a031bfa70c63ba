"""Baymem layout primitives and pixel current memory"""
