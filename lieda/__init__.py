# lieda/__init__.py : LIEDA design scripts
