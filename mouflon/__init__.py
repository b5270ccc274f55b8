"""MOUFLON-SAR measurement code"""
