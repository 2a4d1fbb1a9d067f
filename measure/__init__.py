"""AMBIT measurement code"""
