"""Cells built from sized devices"""
