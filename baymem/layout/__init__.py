"""Layout export and views"""
