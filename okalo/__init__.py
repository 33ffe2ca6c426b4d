"""OKALO measurement code"""
