"""NEEDA measurement code"""
